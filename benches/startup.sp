drop reference start-up with IREF ramped slowly from zero

* A slow ramp lets the reference pass slowly through its low-current states, where a start-up
* that lets go too early leaves it. A 10 ns ramp hides that.
.include trim_rig.inc
.param t_iref_ramp=200u

* RESET STATE
VB4 b4 0 {vdd}
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VSTROBE strobe 0 0

.save v(xtop.xbias.pass) v(xtop.xbias.xref.sense) @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids] @n.xtop.xbias.xref.xpdac.nsg13_lv_pmos[ids] @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids] @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids] v(iref)

.control
* Steps of at most 20 ns. Near half of IREF the reference leaves its low-current state within
* about 1 us, and 100 ns steps stopped there at slow_cold with the timestep too small.
tran 20n 250u 0 20n
let last = length(time) - 1
let ishift_ua = @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids][last] * 1e6
let idac_ua = @n.xtop.xbias.xref.xpdac.nsg13_lv_pmos[ids][last] * 1e6
let sense_v = v(xtop.xbias.xref.sense)[last]
meas tran iref_half when v(iref)=0.3 rise=1
let ramp_check_us = iref_half * 1e6
echo "startup_ishift_ua = $&ishift_ua"
echo "startup_idac_ua = $&idac_ua"
let irep_ua = @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids][last] * 1e6
let irefr_ua = @n.xtop.xbias.xmnrefd.nsg13_lv_nmos[ids][last] * 1e6
echo "startup_replica_ua = $&irep_ua"
echo "startup_reference_ua = $&irefr_ua"
echo "startup_sense_v = $&sense_v"
echo "iref_node_up_us = $&ramp_check_us"
.endc
.end
