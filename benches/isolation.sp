LO leakage to the RF port at a code set by operating points, for the mismatch samples of the chip bench
.include dc_search.inc

.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} {rf_ghz*1e9} {t_fixed_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) i(vdd) v(xtop.vg) @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids]

.control
* The tran's own operating point is at the final code
tran 100p $&t_isolation_stop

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
wrdata chip.dat v(ifp) v(ifn) v(rf) v(rfsource) i(vdd)
meas tran vg_v avg v(xtop.vg) from=$&t_isolation to=$&t_isolation_stop
let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
