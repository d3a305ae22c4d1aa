gate-bias trim search from power-up with the replica sensor and comparator

.include trim_rig.inc
.include controller.inc

* IREF ACCURACY
* The target scales as 1/IREF, so the records also run the search with IREF 5 % either side of 50 uA
.param iref=50
.csparam iref_peak={iref*1u}
.csparam t_iref_ramp={t_iref_ramp}

* COMPARATOR PROBES
* Each probe joins a comparator node under its schematic name and under the flat name that the
* extracted core gives it (xcmp_x1). A netlist holds only one of them, and the other is a new node
* that hangs from its resistor alone, so the probe reads the node on both netlists and loads neither.
RX1SCH xtop.xcore.xcmp.x1 x1probe 1meg
RX1EXT xtop.xcore.xcmp_x1 x1probe 1meg
RX2SCH xtop.xcore.xcmp.x2 x2probe 1meg
RX2EXT xtop.xcore.xcmp_x2 x2probe 1meg
RPASCH xtop.xcore.xcmp.pa paprobe 1meg
RPAEXT xtop.xcore.xcmp_pa paprobe 1meg
RPBSCH xtop.xcore.xcmp.pb pbprobe 1meg
RPBEXT xtop.xcore.xcmp_pb pbprobe 1meg

.save v(vdd) v(xtop.vg) v(xtop.irep) v(xtop.irefr) v(xtop.ishift) @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids] @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids] v(strobe) v(cmp) v(rstn)
+ v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(range) v(probedrain) @n.xmprobe.nsg13_lv_nmos[vth]
+ v(x1probe) v(x2probe) v(paprobe) v(pbprobe) @n.xtop.xbias.xref.xpa.nsg13_lv_pmos[ids]

* Steps of at most 1 ns. The truncation error shortens them through each decision and the clock's
* edges are breakpoints, so the cap acts only between edges. At tt a run took a quarter of the points
* of one held to 100 ps and half its time, with the same answers and the comparator's inputs within
* 0.1 uV at the last strobe and 9 uV at the others.
.tran 20p {t_release + 0.7u} 0 1n

.control
alter @iref[pwl] = [ 0 0 $&t_iref_ramp $&iref_peak ]
run
let last = length(time) - 1
let vhalf = v(vdd)[0] / 2
if v(done)[last] lt vhalf
  echo "search did not finish"
  quit 1
end
meas tran release when v(rstn)=vhalf rise=1
meas tran tdone when v(done)=vhalf rise=1

* EVERY STROBE
* The difference is read 0.3 ns before the strobe edge and the answer 15 ns after it. The answer
* is high when the replica reads below the reference, so a high answer on a positive difference
* is wrong, and a low one on a negative difference. Wrong answers are counted beyond 3 mV, the
* offset budget, and beyond 10 mV.
let high = v(strobe) gt vhalf
let rises = high[1,last] gt high[0,last-1]
let strobes = floor(mean(rises) * last + 0.5)
let gap = v(xtop.irep) - v(xtop.irefr)
let wrong = 0
let wrong_coarse = 0
let k = 1
while k le strobes
  meas tran edge when v(strobe)=vhalf rise=$&k
  let before = edge - 0.3n
  let after = edge + 15n
  meas tran difference find gap at=$&before
  meas tran answer find v(cmp) at=$&after
  let code_now = 16*(v(b4) gt vhalf) + 8*(v(b3) gt vhalf) + 4*(v(b2) gt vhalf) + 2*(v(b1) gt vhalf) + (v(b0) gt vhalf)
  meas tran trial find code_now at=$&before
  let difference_mv = difference * 1000
  let bit = answer gt vhalf
  let edge_ns = edge * 1e9
  echo "strobe $&k at $&edge_ns ns: code $&trial, replica minus reference $&difference_mv mV, answer $&bit"
  let against = ((difference gt 0) * (answer gt vhalf)) + ((difference lt 0) * (answer lt vhalf))
  let wrong = wrong + against * (abs(difference) gt 0.003)
  let wrong_coarse = wrong_coarse + against * (abs(difference) gt 0.01)
  let k = k + 1
end
echo "strobes = $&strobes"
echo "wrong_decisions = $&wrong"
echo "wrong_decisions_10mv = $&wrong_coarse"

* COMPARATOR NODES DURING THE SEARCH
meas tran x1_min min v(x1probe) from=$&release to=$&tdone
meas tran x2_min min v(x2probe) from=$&release to=$&tdone
meas tran preamp_min min v(paprobe) from=$&release to=$&tdone
meas tran preamp_max max v(paprobe) from=$&release to=$&tdone
meas tran preampb_min min v(pbprobe) from=$&release to=$&tdone
meas tran preampb_max max v(pbprobe) from=$&release to=$&tdone

* AFTER THE SEARCH
let code = 16*(v(b4)[last] gt vhalf) + 8*(v(b3)[last] gt vhalf) + 4*(v(b2)[last] gt vhalf) + 2*(v(b1)[last] gt vhalf) + (v(b0)[last] gt vhalf)
let replica_ohm = v(xtop.irep)[last] / @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids][last]
let reference_ohm = v(xtop.irefr)[last] / @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids][last]
let error_pct = 100 * (replica_ohm - 600) / 600
let flag = v(range)[last] gt vhalf
let done_us = tdone * 1e6
let release_us = release * 1e6
let vg_final = v(xtop.vg)[last]
let headroom = v(xtop.ishift)[last] - @n.xmprobe.nsg13_lv_nmos[vth][last] - v(xtop.irep)[last]

* TARGET AND ITS CURRENTS
* The branch current is one branch pMOS of the drop reference, read by its device probe (positive
* for a pMOS in these models). The reference is meant to carry 19.5 times it.
let drop_mv = v(xtop.irefr)[last] * 1000
let replica_ua = @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids][last] * 1e6
let reference_ua = @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids][last] * 1e6
let branch_ua = @n.xtop.xbias.xref.xpa.nsg13_lv_pmos[ids][last] * 1e6
let ratio = reference_ua / branch_ua
echo "replica_error_pct = $&error_pct"
echo "replica_ohm = $&replica_ohm"
echo "reference_ohm = $&reference_ohm"
echo "code = $&code"
echo "range_err = $&flag"
echo "release_us = $&release_us"
echo "done_us = $&done_us"
echo "vg_v = $&vg_final"
echo "vov_minus_vds = $&headroom"
echo "reference_drop_mv = $&drop_mv"
echo "replica_current_ua = $&replica_ua"
echo "reference_current_ua = $&reference_ua"
echo "branch_current_ua = $&branch_ua"
echo "reference_ratio = $&ratio"
.endc
.end
