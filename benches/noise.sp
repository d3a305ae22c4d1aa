SSB noise figure, an estimate from .noise at frozen LO operating points
.include ../circuits/vmix_top.spice

* BIAS, CORE, DAC AND IF AMPLIFIER
* The gates are driven from the bench, so that the LO can be frozen at any phase. The balun
* secondary is replaced by a 10 ohm source a gate and its centre-tap bypass by the same 3.2 pF.
VDD vdd 0 {vdd}
IREF 0 iref PWL(0 0 10n 50u)
XBIAS iref irep irefr ishift idac iif ilo vdd 0 bias_gen
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp vdd 0 vmix_core
XLOBUF lo base coll ilo vdd 0 lo_buffer
XDAC b4 b3 b2 b1 b0 vg idac vdd 0 bias_dac
XIF d1 d2 ifp ifn iif vdd 0 if_amp
XCVG vg 0 cap_cmim w=46u l=46u
RBAL balin 0 50
RLO lo 0 50

* FROZEN OR RUNNING LO ON THE GATES
VGP gatep 0 DC 0.5 SIN(0.5 0 59G 0)
VGN gaten 0 DC 0.5 SIN(0.5 0 59G 0 0 180)
RGP gatep lop 10
RGN gaten lon 10

* RF FROM 50 OHM, IF INTO A NOISELESS 100 OHM
VRF rfsource 0 DC 0 AC 1 SIN(0 0 60G 0)
RRF rfsource rf 50
RLOAD ifp ifn 100 noisy=0

* CLOCK, RESET AND CONTROLLER
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VRSTN rstn 0 PWL(0 0 25n 0 25.1n {vdd})
AIN [clk rstn cmp] [dclk drstn dcmp] tobits
ACTRL [dclk drstn dcmp] [db4 db3 db2 db1 db0 dstrobe ddone drange] controller
AOUT [db4 db3 db2 db1 db0 dstrobe ddone drange] [b4 b3 b2 b1 b0 strobe done range] tovolts
.model tobits adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
.model tovolts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]

.save v(vg) v(done) v(vdd) v(ifp) v(ifn)

.control
* TRIM SEARCH
tran 20p 0.7u
let last = length(time) - 1
if v(done)[last] < v(vdd)[0] / 2
  echo "error: the search did not finish"
end
let vg_trim = v(vg)[last]
set vg_value = "$&vg_trim"
echo "vg_trimmed = $&vg_trim"
destroy all

* CONVERSION GAIN WITH THE SAME GATE DRIVE
* 0.65 V peak a gate as the balun gives at tt, and an EMF of 20 mV, which is -30 dBm available
alter @vgp[sin] = [ $vg_value 0.65 59G 0 ]
alter @vgn[sin] = [ $vg_value 0.65 59G 0 0 180 ]
alter @vrf[sin] = [ 0 0.02 60G 0 ]
tran 0.5p 4n
set wr_singlescale
set wr_vecnames
wrdata noisegain.dat v(ifp) v(ifn)
destroy all

* FROZEN LO NOISE AT THE IF
* Eight phases of one LO period; the time average of the output noise is their mean
let k = 0
while k < 8
  let theta = 2 * pi * k / 8
  let gate_p = $vg_value + 0.65 * cos(theta)
  let gate_n = $vg_value - 0.65 * cos(theta)
  alter vgp dc = $&gate_p
  alter vgn dc = $&gate_n
  noise v(ifp,ifn) vrf lin 1 1G 1G
  let density = onoise_spectrum[0]
  echo "frozen phase $&k output noise $&density V/rtHz"
  destroy all
  let k = k + 1
end
.endc
.end
