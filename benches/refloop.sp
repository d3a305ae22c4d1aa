drop reference loop gain by voltage and current injection at the pass gate

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irep irefr ishiftidle idacidle istringidle iif ilo icmp vdd 0 bias_gen
RREP irep 0 600
RREFR irefr 0 600
RSHIFTIDLE ishiftidle 0 30k
RDACIDLE idacidle 0 12k
RSTRINGIDLE istringidle 0 9.6k
RIIF iif 0 1k
RILO ilo 0 4k
RICMP vdd icmp 10k

* OPENED REFERENCE
* A copy of the reference runs from the bias generator's own gates and drives the loads as built.
* VINJ carries the voltage test signal and IINJ the current one, both at the pass gate. The copy's
* dVBE copies return to VDD, where only their base current matters to the loop.
XOPEN iref xbias.pgatea ampout pass idac istring ishift vdd vdd 0 bias_ref
VINJ pass ampout DC 0 AC 0
IINJ 0 pass DC 0 AC 0

* LOADS AS BUILT
* The DAC takes idac and istring, the level shift in the core takes ishift into VG, and the core's
* reference rppd takes the reference current
VB4 b4 0 {vdd}
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
XDAC b4 b3 b2 b1 b0 vg idac istring vdd 0 bias_dac
XCORE rf lop lon d1 d2 base coll balin vg irepcore irefcore ishift clk cmp icmpcore vdd 0 vmix_core
XBALUN balin lop lon vg 0 lo_balun
IREPCORE 0 irepcore 200u

* REFERENCE MIRROR ON THE OPENED PASS GATE
* A copy of the reference current output of bias_gen, which hangs on the pass gate, into the core
XMPREFOPEN casrefopen pass vdd vdd sg13_lv_pmos w=195u l=2u ng=39
XRREFSOPEN casrefopen refsopen 0 rppd w=2u l=11u
XMNREFDOPEN refsopen refsopen irefcore 0 sg13_lv_nmos w=400u l=2u ng=40
RICMPCORE vdd icmpcore 10k
VCLK clk 0 0
RRF rf 0 50
RD1 d1 0 50
RD2 d2 0 50
RBASE base 0 1k
RCOLL vdd coll 100

.save v(pass) v(ampout) i(vinj)

.control
* VOLTAGE INJECTION
alter vinj ac = 1
ac dec 40 1k 10g
let voltage_ratio = -v(ampout) / v(pass)

* CURRENT INJECTION
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 10g
let into_amp = i(vinj)
let current_ratio = into_amp / (1 - into_amp)

* Middlebrook: both ratios together give the return ratio with no loading error
let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity
* A loop that leads at unity reads as a margin above 180 unless the phase is wrapped first
let wrapped = phase_at_unity - 360 * floor((phase_at_unity + 180) / 360)
let margin = 180 - abs(wrapped)
let unity_mhz = unity / 1e6
let dc_gain = loop_db[0]
echo "ref_phase_margin_deg = $&margin"
echo "ref_unity_mhz = $&unity_mhz"
echo "ref_dc_loop_gain_db = $&dc_gain"
.endc
.end
