comparator input-referred offset by bisection, each trial strobed twice from its own operating point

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
* size. Its current is 200 uA plus VTRIAL, read as microamperes.
XCORE rf vss0 vss0 d1 d2 base coll balin vss0 irep irefr vss0 clk cmp icmp vdd 0 vmix_core
VSS0 vss0 0 0
IREFR 0 irefr 200u
BREP 0 irep I = 200u + 1u * v(trial)
XRREP irep 0 0 rppd w=2u l=4.22u
VTRIAL trial 0 0
RRF rf 0 50
RD1 d1 0 50
RD2 d2 0 50
RBASE base 0 1k
RCOLL vdd coll 100
RBAL balin 0 50

* STROBES
VCLK clk 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)

.save v(irep) v(irefr) v(cmp) v(clk) v(vdd) v(xcore.xcmp.pa) v(xcore.xcmp.pb) v(xcore.xcmp.outp) v(xcore.xcmp.outn)

.control
* BISECTION
* Eleven halvings of -32 to +32 uA (about 19 mV either side) close on the threshold to 0.03 uA,
* and a threshold outside that span leaves every answer alike. Each trial is a run of its own
* from the operating point, strobed at 2 and 22 ns, and the second answer is kept, so that it
* follows a decision on the same input. The product strobes once every six clocks, so its
* decisions also start from a settled reset. The difference is read 0.3 ns before the second edge
* and the answer 15 ns after it. The answer is high when the replica reads below the reference.
* Vectors belong to the plot of each run, so what a later trial needs is kept in variables.
set below = -32
set above = 32
set highs = 0
set lows = 0
set slowest_ns = 0
let k = 0
while k lt 11
  let current = ($below + $above) / 2
  alter vtrial dc = $&current
  tran 100p 38n
  let vhalf = v(vdd)[0] / 2
  let gap = v(irep) - v(irefr)
  meas tran difference find gap at=21.7n
  meas tran answer find v(cmp) at=37n
  let high = answer gt vhalf
  let difference_mv = difference * 1000

  * regeneration, from the second edge to half the supply between the two sides
  let split = abs(v(xcore.xcmp.outp) - v(xcore.xcmp.outn))
  meas tran resolved when split=vhalf rise=1 from=22n
  let decision_ns = (resolved - 22n) * 1e9
  echo "trial at $&current uA: replica minus reference $&difference_mv mV, answer $&high after $&decision_ns ns"
  if decision_ns gt $slowest_ns
    set slowest_ns = "$&decision_ns"
  end

  if high eq 1
    set below = "$&current"
    set below_mv = "$&difference_mv"
    let count = $highs + 1
    set highs = "$&count"
  else
    set above = "$&current"
    set above_mv = "$&difference_mv"
    let count = $lows + 1
    set lows = "$&count"
  end

  * kick on the sensor nodes over the second decision
  meas tran kick_rep pp v(irep) from=22n to=37n
  meas tran kick_ref pp v(irefr) from=22n to=37n
  let kick_mv = max(kick_rep, kick_ref) * 1000
  set kick_mv = "$&kick_mv"
  let k = k + 1
end
if $highs eq 0
  echo "error: every answer was low, so the threshold lies below -19 mV"
  quit 1
end
if $lows eq 0
  echo "error: every answer was high, so the threshold lies above +19 mV"
  quit 1
end

* The threshold lies between the last trial answered high and the last answered low
let offset_mv = ($below_mv + $above_mv) / 2
let step_mv = $above_mv - ($below_mv)
echo "comparator_offset_mv = $&offset_mv"
echo "bisection_step_mv = $&step_mv"
echo "slowest_decision_ns = $slowest_ns"
echo "sensor_kick_mv = $kick_mv"
set offset_mv = "$&offset_mv"

* PREAMPLIFIER GAIN
* Operating points with the clock low, 1 uA either side of the threshold
let centre_low = $below - 1
let centre_high = $above + 1
set centre_high = "$&centre_high"
alter vtrial dc = $&centre_low
op
let gap_low = v(irep) - v(irefr)
let out_low = v(xcore.xcmp.pb) - v(xcore.xcmp.pa)
set gap_low = "$&gap_low"
set out_low = "$&out_low"
alter vtrial dc = $centre_high
op
let out_high = v(xcore.xcmp.pb) - v(xcore.xcmp.pa)
let preamp_gain = (out_high - ($out_low)) / (v(irep) - v(irefr) - ($gap_low))
echo "preamp_gain = $&preamp_gain"

* The preamplifier's output difference at the threshold is the StrongARM's own offset
let latch_offset_mv = (($out_low) + preamp_gain * ($offset_mv / 1000 - ($gap_low))) * 1000
echo "latch_offset_mv = $&latch_offset_mv"
.endc
.end
