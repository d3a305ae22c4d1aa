IF source impedance of the mixer drains at frozen LO phases
.include ../circuits/vmix_top.spice

* CODE OF THE SEARCH
* The model script appends the bits that its search found and the gate swing of its chain run
.param bit4=0 bit3=1 bit2=1 bit1=0 bit0=0
.param lo_peak=0.68
.csparam lo_peak={lo_peak}
VB4 b4 0 {vdd*bit4}
VB3 b3 0 {vdd*bit3}
VB2 b2 0 {vdd*bit2}
VB1 b1 0 {vdd*bit1}
VB0 b0 0 {vdd*bit0}

* BIAS, RF MATCH, CORE, LO BUFFER AND GATE BIAS
* The balun secondary is replaced by a 10 ohm source a gate stacked on VG, with the centre tap's
* bypass, as in the noise bench. The IF amplifier is left out, so the drains see only the pair.
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irep irefr ishift idac istring iif ilo icmp vdd 0 bias_gen
XMATCH rf rfcore 0 rf_match
XCORE rfcore lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp icmp vdd 0 vmix_core
XLOBUF lo base coll ilo vdd 0 lo_buffer
XDAC b4 b3 b2 b1 b0 vg idac istring vdd 0 bias_dac
XWIRES rf lo 0 0 iref b4 b3 b2 b1 b0 strobe cmp lop lon d1 d2 base coll balin vg irep irefr ishift idac istring iif ilo 0 vmix_wires
XCVG vg 0 cap_cmim w=46u l=46u
RBAL balin 0 50
RLO lo 0 50
RRF rf 0 50
VSTROBE strobe 0 0
RIIF iif 0 1k

* FROZEN GATES
VGP gatep vg DC 0
VGN gaten vg DC 0
RGP gatep lop 10
RGN gaten lon 10

* PROBE
* One ampere of AC into d1, so v(d1) is its impedance. Each drain is probed alone, because in a
* frozen phase one FET is on and the other off, which in series would read as the off drain.
IPROBE 0 d1 DC 0 AC 1

.control
let k = 0
while k lt 8
  let theta = 2 * pi * k / 8
  let gate_p = lo_peak * cos(theta)
  let gate_n = -lo_peak * cos(theta)
  alter vgp dc = $&gate_p
  alter vgn dc = $&gate_n
  ac lin 1 1G 1G
  let zre = real(v(d1))
  let zim = imag(v(d1))
  echo "frozen phase $&k impedance $&zre $&zim ohm"
  destroy all
  let k = k + 1
end
.endc
.end
