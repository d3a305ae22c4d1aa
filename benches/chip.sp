whole mixer: trim search, then 60 GHz downconversion into 100 ohm
.include chip_rig.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}
.param t_rf=0.8u t_window=0.812u t_stop=0.814u

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} 60G {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) i(vdd) v(xtop.coll) v(xtop.base) v(xtop.xcore.rfi) v(xtop.vg) v(xtop.xif.emitp1) v(xtop.xif.emitn1) v(done) v(range) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd)
.tran 100p {t_stop}

* SUPPLY AND OPERATING LIMITS
.meas tran supply_current avg i(vdd) from={t_window} to={t_stop}
.meas tran q1_vce_peak max v(xtop.coll) from={t_window} to={t_stop}
.meas tran q1_vcb_min min par('v(xtop.coll)-v(xtop.base)') from={t_window} to={t_stop}
.meas tran if_vce_p min par('v(ifn)-v(xtop.xif.emitp1)') from={t_window} to={t_stop}
.meas tran if_vce_n min par('v(ifp)-v(xtop.xif.emitn1)') from={t_window} to={t_stop}
.meas tran rf_node_dc avg v(xtop.xcore.rfi) from={t_rf - 50n} to={t_rf}
.meas tran vg_settled avg v(xtop.vg) from={t_rf - 50n} to={t_rf}
.meas tran done_time when v(done)={vdd/2} rise=1

.control
run
set wr_singlescale
set wr_vecnames
wrdata chip.dat v(ifp) v(ifn) v(rf)
let last = length(time) - 1
let half = v(vdd)[0] / 2
let code = 16*(v(b4)[last] > half) + 8*(v(b3)[last] > half) + 4*(v(b2)[last] > half) + 2*(v(b1)[last] > half) + (v(b0)[last] > half)
let range_flag = v(range)[last] > half
let power = -supply_current * v(vdd)[0] * 1000
let done_us = done_time * 1e6
let if_vce_min = (if_vce_p < if_vce_n) * if_vce_p + (if_vce_p >= if_vce_n) * if_vce_n
echo "power_mw = $&power"
echo "code = $&code"
echo "range_err = $&range_flag"
echo "done_us = $&done_us"
echo "if_vce_min = $&if_vce_min"
echo "points = $&last"
rusage time
.endc
.end
