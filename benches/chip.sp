whole mixer: trim search, then 60 GHz downconversion into 100 ohm
.include chip_rig.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}
.param t_rf=0.8u t_window=0.808u

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} 60G {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) i(vdd) v(xtop.coll) v(xtop.base) v(xtop.xcore.rfi) v(xtop.vg) v(xtop.xif.emitp1) v(xtop.xif.emitn1) v(done) v(range) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd)

.control
tran 100p 0.809u
set wr_singlescale
set wr_vecnames
wrdata chip.dat v(ifp) v(ifn) v(rf)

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
meas tran rf_node_dc avg v(xtop.xcore.rfi) from=0.75u to=0.8u
meas tran vg_settled avg v(xtop.vg) from=0.75u to=0.8u

* SUPPLY AND OPERATING LIMITS IN THE IF WINDOW
meas tran supply_current avg i(vdd) from=0.808u to=0.809u
let power = -supply_current * v(vdd)[0] * 1000
echo "power_mw = $&power"
let vcb = v(xtop.coll) - v(xtop.base)
let vce_p = v(ifn) - v(xtop.xif.emitp1)
let vce_n = v(ifp) - v(xtop.xif.emitn1)
meas tran q1_vce_peak max v(xtop.coll) from=0.808u to=0.809u
meas tran q1_vcb_min min vcb from=0.808u to=0.809u
meas tran if_vce_p min vce_p from=0.808u to=0.809u
meas tran if_vce_n min vce_n from=0.808u to=0.809u
let if_vce_min = (if_vce_p lt if_vce_n) * if_vce_p + (if_vce_p ge if_vce_n) * if_vce_n
echo "if_vce_min = $&if_vce_min"
echo "points = $&last"
rusage time
.endc
.end
