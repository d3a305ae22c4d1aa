whole mixer against LO frequency and power, at a code set by operating points
.include dc_search.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}

* STEP GRID
* As in the chip bench, 0.5 ps breakpoints over the IF window and the nanosecond before it
VGRID grid 0 PULSE(0 1 {t_fixed_window - 1e-9} 0.5p 0.5p 0.5p 2p)
RGRID grid 0 1k

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} {rf_ghz*1e9} {t_fixed_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) i(vdd) v(xtop.vg) v(xtop.lop) v(xtop.lon) v(xtop.coll) v(xtop.base)
+ @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids]

.control
* The tran's own operating point is at the final code
tran 100p $&t_fixed_stop

* The drop reference must stay in its running state through the run as well
let shift_ua = @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids] * 1e6
let least_shift_ua = vecmin(shift_ua)
echo "least_shift_ua = $&least_shift_ua"
let running = least_shift_ua ge 15
if running eq 0
  echo "error: the drop reference left its running state during the run"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata losweep.dat v(ifp) v(ifn) v(rf) v(rfsource) i(vdd)

* GATES IN THE IF WINDOW
meas tran vg_v avg v(xtop.vg) from=$&t_fixed_window to=$&t_fixed_stop
meas tran lop_max max v(xtop.lop) from=$&t_fixed_window to=$&t_fixed_stop
meas tran lop_min min v(xtop.lop) from=$&t_fixed_window to=$&t_fixed_stop
meas tran lon_max max v(xtop.lon) from=$&t_fixed_window to=$&t_fixed_stop
meas tran lon_min min v(xtop.lon) from=$&t_fixed_window to=$&t_fixed_stop
let lop_peak_v = (lop_max - lop_min) / 2
let lon_peak_v = (lon_max - lon_min) / 2
let lop_crest_v = vg_v + lop_peak_v
let lon_crest_v = vg_v + lon_peak_v
let gate_max_v = (lop_max gt lon_max) * lop_max + (lop_max le lon_max) * lon_max
echo "lop_peak_v = $&lop_peak_v"
echo "lon_peak_v = $&lon_peak_v"
echo "lop_crest_v = $&lop_crest_v"
echo "lon_crest_v = $&lon_crest_v"
echo "gate_max_v = $&gate_max_v"

* Q1 IN THE IF WINDOW
let vcb = v(xtop.coll) - v(xtop.base)
meas tran q1_vce_peak max v(xtop.coll) from=$&t_fixed_window to=$&t_fixed_stop
meas tran q1_vcb_min min vcb from=$&t_fixed_window to=$&t_fixed_stop

meas tran supply_current avg i(vdd) from=$&t_fixed_window to=$&t_fixed_stop
let power = -supply_current * supply * 1000
echo "power_mw = $&power"

let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
