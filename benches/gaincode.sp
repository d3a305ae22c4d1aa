whole mixer at a forced trim code: LO and RF from the operating point, no search
.include chip_rig.inc

.param code=16
.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}

* FORCED CODE
VB4 b4 0 {vdd*floor(code/16)}
VB3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VB2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VB1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VB0 b0 0 {vdd*(code - 2*floor(code/2))}
VSTROBE strobe 0 0

* RF FROM 50 OHM
VRF rfsource 0 SIN(0 {rf_emf} 60G {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) i(vdd) v(xtop.vg) v(vdd) v(b4) v(b3) v(b2) v(b1) v(b0)

.control
* IREF is at its full value from the operating point on, so nothing starts up before the LO.
* The step stays capped at 100 ps as in the chip bench: with a larger cap ngspice stepped over the
* first 2 ns of the LO, and the IF still moved 0.2 dB a nanosecond in the window.
alter @iref[pwl] = [ 0 50u 1 50u ]
tran 100p $&t_chip_stop
set wr_singlescale
set wr_vecnames
wrdata gaincode.dat v(ifp) v(ifn) v(rf) v(rfsource) i(vdd)

* CODE ON THE DAC INPUTS
let half = v(vdd)[0] / 2
let forced = 16*(v(b4)[0] gt half) + 8*(v(b3)[0] gt half) + 4*(v(b2)[0] gt half) + 2*(v(b1)[0] gt half) + (v(b0)[0] gt half)
echo "code = $&forced"

* VG FROM THE OPERATING POINT TO THE LO START
* A drift here means that the operating point did not converge and ngspice fell back to a transient one
let settled_from = t_rf - 50e-9
meas tran vg_start find v(xtop.vg) at=0
meas tran vg_before_lo avg v(xtop.vg) from=$&settled_from to=$&t_rf
let vg_drift = (vg_before_lo - vg_start) * 1000
echo "vg_v = $&vg_before_lo"
echo "vg_drift_mv = $&vg_drift"

meas tran supply_current avg i(vdd) from=$&t_window to=$&t_chip_stop
let power = -supply_current * v(vdd)[0] * 1000
echo "power_mw = $&power"

let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
