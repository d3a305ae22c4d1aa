whole mixer: trim search, then 60 GHz downconversion into 100 ohm
.include chip_rig.inc
.include controller.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} {rf_ghz*1e9} {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) i(vdd) v(xtop.irep) v(xtop.irefr) v(xtop.ishift) v(xtop.coll) v(xtop.base)
+ v(xtop.lop) v(xtop.lon) v(xtop.xcore.rfi) v(xtop.vg) v(xtop.xif.emitp1) v(xtop.xif.emitn1) v(done) v(range)
+ v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd) @n.xmprobe.nsg13_lv_nmos[vth]
+ @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids] @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids] @n.xtop.xbias.xref.xpa.nsg13_lv_pmos[ids]

.control
* Steps of at most 1 ns before the LO starts, as in the trim bench; the clock's edges are breakpoints
tran 100p $&t_chip_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata chip.dat v(ifp) v(ifn) v(rf) v(rfsource) i(vdd)

* SEARCH
let last = length(time) - 1
let half = v(vdd)[0] / 2
meas tran done_time when v(done)=$&half rise=1
let code = 16*(v(b4)[last] gt half) + 8*(v(b3)[last] gt half) + 4*(v(b2)[last] gt half) + 2*(v(b1)[last] gt half) + (v(b0)[last] gt half)
let range_flag = v(range)[last] gt half
let done_us = done_time * 1e6
echo "code = $&code"
echo "range_err = $&range_flag"
echo "done_us = $&done_us"

* BEFORE THE LO STARTS
let settled_from = t_rf - 50e-9
meas tran rf_node_dc avg v(xtop.xcore.rfi) from=$&settled_from to=$&t_rf
meas tran vg_settled avg v(xtop.vg) from=$&settled_from to=$&t_rf

* TARGET AT THE FINAL CODE
* Currents come from the device probes of the schematic bias generator: the replica's cascode, the
* reference's nMOS diode and one branch pMOS of the drop reference, each positive as it flows.
let headroom = v(xtop.ishift) - @n.xmprobe.nsg13_lv_nmos[vth] - v(xtop.irep)
let replica_current = @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids]
let reference_current = @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids]
let branch_current = @n.xtop.xbias.xref.xpa.nsg13_lv_pmos[ids]
meas tran replica_v avg v(xtop.irep) from=$&settled_from to=$&t_rf
meas tran replica_a avg replica_current from=$&settled_from to=$&t_rf
meas tran reference_v avg v(xtop.irefr) from=$&settled_from to=$&t_rf
meas tran reference_a avg reference_current from=$&settled_from to=$&t_rf
meas tran branch_a avg branch_current from=$&settled_from to=$&t_rf
meas tran vov_minus_vds avg headroom from=$&settled_from to=$&t_rf
let replica_ohm = replica_v / replica_a
let replica_error_pct = 100 * (replica_ohm - 600) / 600
let reference_drop_mv = reference_v * 1000
let replica_current_ua = replica_a * 1e6
let reference_current_ua = reference_a * 1e6
let branch_current_ua = branch_a * 1e6
let reference_ratio = reference_a / branch_a
echo "replica_ohm = $&replica_ohm"
echo "replica_error_pct = $&replica_error_pct"
echo "reference_drop_mv = $&reference_drop_mv"
echo "replica_current_ua = $&replica_current_ua"
echo "reference_current_ua = $&reference_current_ua"
echo "branch_current_ua = $&branch_current_ua"
echo "reference_ratio = $&reference_ratio"
echo "vov_minus_vds = $&vov_minus_vds"

* SUPPLY AND OPERATING LIMITS IN THE IF WINDOW
meas tran supply_current avg i(vdd) from=$&t_window to=$&t_chip_stop
let power = -supply_current * v(vdd)[0] * 1000
echo "power_mw = $&power"
let vcb = v(xtop.coll) - v(xtop.base)
let vce_p = v(ifn) - v(xtop.xif.emitp1)
let vce_n = v(ifp) - v(xtop.xif.emitn1)
meas tran q1_vce_peak max v(xtop.coll) from=$&t_window to=$&t_chip_stop
meas tran q1_vcb_min min vcb from=$&t_window to=$&t_chip_stop
meas tran if_vce_p min vce_p from=$&t_window to=$&t_chip_stop
meas tran if_vce_n min vce_n from=$&t_window to=$&t_chip_stop
let if_vce_min = (if_vce_p lt if_vce_n) * if_vce_p + (if_vce_p ge if_vce_n) * if_vce_n
echo "if_vce_min = $&if_vce_min"

* GATE SWING
meas tran lop_max max v(xtop.lop) from=$&t_window to=$&t_chip_stop
meas tran lop_min min v(xtop.lop) from=$&t_window to=$&t_chip_stop
meas tran lon_max max v(xtop.lon) from=$&t_window to=$&t_chip_stop
meas tran lon_min min v(xtop.lon) from=$&t_window to=$&t_chip_stop
let lop_peak_v = (lop_max - lop_min) / 2
let lon_peak_v = (lon_max - lon_min) / 2
echo "lop_peak_v = $&lop_peak_v"
echo "lon_peak_v = $&lon_peak_v"

echo "points = $&last"
rusage time
.endc
.end
