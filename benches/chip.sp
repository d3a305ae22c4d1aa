whole mixer: trim search, then 60 GHz downconversion into 100 ohm
.include chip_rig.inc
.include controller.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} 60G {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) i(vdd) i(vsense) v(irep) v(coll) v(base) v(lop) v(lon) v(xcore.rfi) v(vg) v(xif.emitp1) v(xif.emitn1) v(done) v(range) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd)

.control
tran 100p $&t_chip_stop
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
meas tran rf_node_dc avg v(xcore.rfi) from=$&settled_from to=$&t_rf
meas tran vg_settled avg v(vg) from=$&settled_from to=$&t_rf

* REPLICA AT THE FINAL CODE
meas tran replica_v avg v(irep) from=$&settled_from to=$&t_rf
meas tran replica_a avg i(vsense) from=$&settled_from to=$&t_rf
let replica_ohm = replica_v / replica_a
let replica_error_pct = 100 * (replica_ohm - 600) / 600
echo "replica_ohm = $&replica_ohm"
echo "replica_error_pct = $&replica_error_pct"

* SUPPLY AND OPERATING LIMITS IN THE IF WINDOW
meas tran supply_current avg i(vdd) from=$&t_window to=$&t_chip_stop
let power = -supply_current * v(vdd)[0] * 1000
echo "power_mw = $&power"
let vcb = v(coll) - v(base)
let vce_p = v(ifn) - v(xif.emitp1)
let vce_n = v(ifp) - v(xif.emitn1)
meas tran q1_vce_peak max v(coll) from=$&t_window to=$&t_chip_stop
meas tran q1_vcb_min min vcb from=$&t_window to=$&t_chip_stop
meas tran if_vce_p min vce_p from=$&t_window to=$&t_chip_stop
meas tran if_vce_n min vce_n from=$&t_window to=$&t_chip_stop
let if_vce_min = (if_vce_p lt if_vce_n) * if_vce_p + (if_vce_p ge if_vce_n) * if_vce_n
echo "if_vce_min = $&if_vce_min"

* GATE SWING
meas tran lop_max max v(lop) from=$&t_window to=$&t_chip_stop
meas tran lop_min min v(lop) from=$&t_window to=$&t_chip_stop
meas tran lon_max max v(lon) from=$&t_window to=$&t_chip_stop
meas tran lon_min min v(lon) from=$&t_window to=$&t_chip_stop
let lop_peak_v = (lop_max - lop_min) / 2
let lon_peak_v = (lon_max - lon_min) / 2
echo "lop_peak_v = $&lop_peak_v"
echo "lon_peak_v = $&lon_peak_v"

echo "points = $&last"
rusage time
.endc
.end
