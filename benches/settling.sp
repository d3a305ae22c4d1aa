settling of the whole mixer after the LO start, at a forced trim code with steps capped at 0.5 ps
.include chip_rig.inc

.param code=15
.param rf_dbm=-30
.param rf_emf={2*sqrt(2*50*1m*pwr(10, rf_dbm/10))}
.csparam lo_emf={lo_emf}
.csparam rf_emf={rf_emf}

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

.save v(ifp) v(ifn) v(rf) v(xtop.vg) v(xtop.d1) v(xtop.d2) v(xtop.xif.basep) v(xtop.xif.basen) v(xtop.iif) v(xtop.xif.baseref) v(vdd) l.xtop.xlobuf.lc#branch

.control
* The bias is complete from the operating point on, so the LO and RF start 5 ns after it instead of
* at t_rf, and every step of the run is capped at 0.5 ps. Each nanosecond is then read on the same
* step limit, and the microsecond before t_rf costs no points.
alter @iref[pwl] = [ 0 50u 1 50u ]
let t_lo = 5n
alter @vlo[sin] = [ 0 $&lo_emf 59G $&t_lo ]
alter @vrf[sin] = [ 0 $&rf_emf 60G $&t_lo ]
tran 0.5p 65n 0 0.5p
set wr_singlescale
set wr_vecnames
let drains = (v(xtop.d1) + v(xtop.d2)) / 2
let bases = (v(xtop.xif.basep) + v(xtop.xif.basen)) / 2
let q1 = l.xtop.xlobuf.lc#branch
wrdata settling.dat v(ifp) v(ifn) v(rf) v(xtop.vg) drains bases v(xtop.iif) v(xtop.xif.baseref) q1

* EVERY NANOSECOND
let k = 0
while k lt 60
  let from = t_lo + k * 1n
  let to = from + 1n
  meas tran vg_ns avg v(xtop.vg) from=$&from to=$&to
  meas tran drains_ns avg drains from=$&from to=$&to
  meas tran bases_ns avg bases from=$&from to=$&to
  meas tran bias_ns avg v(xtop.iif) from=$&from to=$&to
  meas tran baseref_ns avg v(xtop.xif.baseref) from=$&from to=$&to
  meas tran q1_ns avg q1 from=$&from to=$&to
  let q1_ma = q1_ns * 1000
  echo "settling $&k ns: vg $&vg_ns V, drains $&drains_ns V, bases $&bases_ns V, bias $&bias_ns V, baseref $&baseref_ns V, q1 $&q1_ma mA"
  let k = k + 1
end

let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
