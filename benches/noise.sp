SSB noise figure, an estimate from .noise at frozen LO operating points
.include ../circuits/vmix_top.spice

* CODE OF THE SEARCH
* The noise script runs the search first and appends the bits it found, which override these
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
VB4 b4 0 {vdd*bit4}
VB3 b3 0 {vdd*bit3}
VB2 b2 0 {vdd*bit2}
VB1 b1 0 {vdd*bit1}
VB0 b0 0 {vdd*bit0}

* BIAS, RF MATCH, CORE, GATE BIAS AND IF AMPLIFIER
* The gates are driven from the bench, so that the LO can be frozen at any phase. The balun
* secondary is replaced by a 10 ohm source a gate stacked on VG, with the centre tap's bypass.
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irep irefr ishift idac istring iif ilo icmp vdd 0 bias_gen
XMATCH rf rfcore 0 rf_match
XCORE rfcore lop lon d1 d2 base coll balin vg irep irefr ishift clk cmp icmp vdd 0 vmix_core
XLOBUF lo base coll ilo vdd 0 lo_buffer
XDAC b4 b3 b2 b1 b0 vg idac istring vdd 0 bias_dac
XIF d1 d2 ifp ifn iif vdd 0 if_amp
XWIRES rf lo ifp ifn iref b4 b3 b2 b1 b0 clk cmp lop lon d1 d2 base coll balin vg irep irefr ishift idac istring iif ilo 0 vmix_wires
XCVG vg 0 cap_cmim w=46u l=46u
RBAL balin 0 50
RLO lo 0 50
VCLK clk 0 0

* FROZEN OR RUNNING LO ON THE GATES
* 0.68 V peak a gate, as the balun gives at tt
.param lo_peak=0.68
.csparam lo_peak={lo_peak}
VGP gatep vg DC 0 SIN(0 0 59G 0)
VGN gaten vg DC 0 SIN(0 0 59G 0 0 180)
RGP gatep lop 10
RGN gaten lon 10

* RF FROM 50 OHM, IF INTO A NOISELESS 100 OHM
VRF rfsource 0 DC 0 AC 1 SIN(0 0 60G 0)
RRF rfsource rf 50
RLOAD ifp ifn 100 noisy=0

.control
* CONVERSION GAIN WITH THE SAME GATE DRIVE
* An EMF of 20 mV is -30 dBm available
save v(ifp) v(ifn)
alter @vgp[sin] = [ 0 $&lo_peak 59G 0 ]
alter @vgn[sin] = [ 0 $&lo_peak 59G 0 0 180 ]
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
  let gate_p = lo_peak * cos(theta)
  let gate_n = -lo_peak * cos(theta)
  alter vgp dc = $&gate_p
  alter vgn dc = $&gate_n
  noise v(ifp,ifn) vrf lin 1 1G 1G 1
  setplot noise1
  print all > contributions_{$&k}.txt
  let density = onoise_spectrum
  echo "frozen phase $&k output noise $&density V/rtHz"
  destroy all
  let k = k + 1
end
.endc
.end
