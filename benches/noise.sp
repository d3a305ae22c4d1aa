SSB noise figure, an estimate from .noise at frozen LO operating points

* BIAS, CORE AND IF AMPLIFIER
* The gates are driven from the bench, so that the LO can be frozen at any phase. The balun
* secondary is replaced by a 10 ohm source a gate. d_cosim can't be started again for a second
* analysis, so this bench runs no search: VG is held at 0.6 V, near the trimmed VG at tt. The
* conversion moves by 1.1 dB over 0.35 to 0.65 V with an ideal LO (mixpair bench).
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irep irefr ishift idac iif ilo vdd 0 bias_gen
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift clk cmp vdd 0 vmix_core
XLOBUF lo base coll ilo vdd 0 lo_buffer
XIF d1 d2 ifp ifn iif vdd 0 if_amp
VVG vgsource 0 0.6
RVG vgsource vg 5k
XCVG vg 0 cap_cmim w=46u l=46u
RDAC idac 0 2k
RBAL balin 0 50
RLO lo 0 50
VCLK clk 0 0

* FROZEN OR RUNNING LO ON THE GATES
VGP gatep 0 DC 0.6 SIN(0.6 0 59G 0)
VGN gaten 0 DC 0.6 SIN(0.6 0 59G 0 0 180)
RGP gatep lop 10
RGN gaten lon 10

* RF FROM 50 OHM, IF INTO A NOISELESS 100 OHM
VRF rfsource 0 DC 0 AC 1 SIN(0 0 60G 0)
RRF rfsource rf 50
RLOAD ifp ifn 100 noisy=0


.control
* CONVERSION GAIN WITH THE SAME GATE DRIVE
save v(ifp) v(ifn)
* 0.65 V peak a gate as the balun gives at tt, and an EMF of 20 mV, which is -30 dBm available
alter @vgp[sin] = [ 0.6 0.65 59G 0 ]
alter @vgn[sin] = [ 0.6 0.65 59G 0 0 180 ]
alter @vrf[sin] = [ 0 0.02 60G 0 ]
tran 0.5p 7n
set wr_singlescale
set wr_vecnames
wrdata noisegain.dat v(ifp) v(ifn)
destroy all

* FROZEN LO NOISE AT THE IF
* Eight phases of one LO period; the time average of the output noise is their mean
save all
let k = 0
while k lt 8
  let theta = 2 * pi * k / 8
  let gate_p = 0.6 + 0.65 * cos(theta)
  let gate_n = 0.6 - 0.65 * cos(theta)
  alter vgp dc = $&gate_p
  alter vgn dc = $&gate_n
  noise v(ifp,ifn) vrf lin 1 1G 1G
  let density = onoise_spectrum
  echo "frozen phase $&k output noise $&density V/rtHz"
  destroy all
  let k = k + 1
end
.endc
.end
