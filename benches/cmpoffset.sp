comparator input-referred offset from a coarse and a fine ramp under continuous strobes

* SUPPLY AND COMPARATOR BIAS
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irepidle irefidle ishiftidle idacidle istringidle iif ilo icmp vdd 0 bias_gen
RREPIDLE irepidle 0 600
RREFIDLE irefidle 0 600
RSHIFTIDLE ishiftidle 0 30k
RDACIDLE idacidle 0 12k
RSTRINGIDLE istringidle 0 9.6k
RIIF iif 0 1k
RILO ilo 0 4k

* CORE WITH THE REPLICA OFF
* The replica gate is held at VSS, so the replica input is set by a bench rppd of the reference's
* size. Its current is 200 uA plus vcentre and vspan times the ramp, read as microamperes.
XCORE rf vss0 vss0 d1 d2 base coll balin vss0 irep irefr vss0 clk cmp icmp vdd 0 vmix_core
VSS0 vss0 0 0
IREFR 0 irefr 200u
BREP 0 irep I = 200u + 1u * (v(centre) + v(span) * v(ramp))
XRREP irep 0 0 rppd w=2u l=4.22u
VCENTRE centre 0 0
VSPAN span 0 26
VRAMP ramp 0 PWL(0 -1 {t_start} -1 {t_start + strobes * 20n} 1)
RRF rf 0 50
RD1 d1 0 50
RD2 d2 0 50
RBASE base 0 1k
RCOLL vdd coll 100
RBAL balin 0 50

* STROBES
.param t_start=100n strobes=30
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)

.save v(irep) v(irefr) v(cmp) v(clk) v(vdd) v(ramp) v(centre) v(span) v(xcore.xcmp.pa) v(xcore.xcmp.pb)

.control
* t_start and strobes as in the deck, and each run ends with the last strobe period (0.7 us).
* The coarse span is VSPAN's own value.
let t_start = 100n
let strobes = 30
let fine_span = 1.7

* COARSE AND FINE RAMPS
* The coarse ramp spans about 15 mV either side in steps of 1 mV, the fine ramp one coarse step
* either side of the coarse flip in steps of about 0.07 mV. Vectors belong to the plot of each
* run, so what a later run needs is kept in variables.
foreach pass 1 2
  tran 100p 0.7u
  let vhalf = v(vdd)[0] / 2
  let gap = v(irep) - v(irefr)
  let first = t_start - 10n
  meas tran start_answer find v(cmp) at=$&first
  if start_answer lt vhalf
    echo "error: the answer is already low at the start of ramp $pass"
    quit 1
  end
  let flip = -1
  meas tran flip when v(cmp)=vhalf fall=1 from=$&t_start
  if flip lt 0
    echo "error: the answer never fell within ramp $pass"
    quit 1
  end

  * The answer falls within the strobe that made it, at most about 10 ns after its edge at
  * slow_cold. The threshold lies between the differences at that strobe and at the one before.
  let strobe_time = 10n + 20n * floor((flip - 10n) / 20n)
  let before_time = strobe_time - 20n
  meas tran gap_at_flip find gap at=$&strobe_time
  meas tran gap_before find gap at=$&before_time
  meas tran ramp_at_flip find v(ramp) at=$&strobe_time
  let offset_mv = (gap_at_flip + gap_before) / 2 * 1000
  let step_mv = (gap_at_flip - gap_before) * 1000
  let decision_ns = (flip - strobe_time) * 1e9
  echo "ramp $pass: flip at $&strobe_time s, offset $&offset_mv mV, step $&step_mv mV, answer after $&decision_ns ns"

  * next ramp centred on the threshold
  let threshold = v(centre)[0] + v(span)[0] * (ramp_at_flip - 1 / strobes)
  let centre_low = threshold - 1
  let centre_high = threshold + 1
  set centre_low = "$&centre_low"
  set centre_high = "$&centre_high"
  set offset_mv = "$&offset_mv"
  set step_mv = "$&step_mv"
  set decision_ns = "$&decision_ns"

  * kick on the sensor nodes over the last strobe, less the ramp's own step
  meas tran kick_rep pp v(irep) from=0.68u to=0.7u
  meas tran kick_ref pp v(irefr) from=0.68u to=0.7u
  let kick_mv = max(kick_rep - abs(step_mv) / 1000, kick_ref) * 1000
  set kick_mv = "$&kick_mv"

  alter vcentre dc = $&threshold
  alter vspan dc = $&fine_span
end
echo "comparator_offset_mv = $offset_mv"
echo "ramp_step_mv = $step_mv"
echo "decision_ns = $decision_ns"
echo "sensor_kick_mv = $kick_mv"

* PREAMPLIFIER GAIN
* Operating points with the clock low, 1 uA either side of the threshold
alter vspan dc = 0
alter vcentre dc = $centre_low
op
let gap_low = v(irep) - v(irefr)
let out_low = v(xcore.xcmp.pb) - v(xcore.xcmp.pa)
set gap_low = "$&gap_low"
set out_low = "$&out_low"
alter vcentre dc = $centre_high
op
let out_high = v(xcore.xcmp.pb) - v(xcore.xcmp.pa)
let preamp_gain = (out_high - ($out_low)) / (v(irep) - v(irefr) - ($gap_low))
echo "preamp_gain = $&preamp_gain"

* The preamplifier's output difference at the threshold is the StrongARM's own offset
let latch_offset_mv = (($out_low) + preamp_gain * ($offset_mv / 1000 - ($gap_low))) * 1000
echo "latch_offset_mv = $&latch_offset_mv"
.endc
.end
