gate-bias trim search with the replica sensor and comparator

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd irefin 50u
XBIAS irefin irepsrc iref ishift ibias iif ilo vdd 0 bias_gen
VSENSE irepsrc irep 0
* Resistors near the amplifier and buffer input levels stand in for their bias loads
RIIF iif 0 1k
RILO ilo 0 4k

* CORE WITH IDLE RF, LO AND IF PORTS
XCORE rf vg vg d1 d2 base coll balin vg irep iref ishift strobe cmp vdd 0 vmix_core
RRF rf 0 50
RD1 d1 0 20
RD2 d2 0 20
RBASE base 0 1k
RCOLL vdd coll 100
RBAL balin 0 50

* GATE-BIAS DAC AND CENTRE-TAP BYPASS
XDAC b4 b3 b2 b1 b0 vg ibias vdd 0 bias_dac
XCVG vg 0 cap_cmim w=46.2u l=46.2u

.include controller.inc

.save v(vdd) v(vg) v(irep) v(ishift) i(vsense) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(range) @n.xcore.xrep.xmr.nsg13_lv_nmos[vth]

.control
tran 20p 0.8u
let last = length(time) - 1
let vhalf = v(vdd)[0] / 2
if v(done)[last] lt vhalf
  echo "search did not finish"
  quit 1
end
meas tran tdone when v(done)=vhalf rise=1
let code = 16*(v(b4)[last] gt vhalf) + 8*(v(b3)[last] gt vhalf) + 4*(v(b2)[last] gt vhalf) + 2*(v(b1)[last] gt vhalf) + (v(b0)[last] gt vhalf)
let resistance = v(irep)[last] / i(vsense)[last]
let error_pct = 100 * (resistance - 600) / 600
let flag = v(range)[last] gt vhalf
let done_us = tdone * 1e6
let vg_final = v(vg)[last]
echo "replica_error_pct = $&error_pct"
echo "code = $&code"
echo "range_err = $&flag"
echo "done_us = $&done_us"
echo "vg_v = $&vg_final"
let headroom = v(ishift)[last] - @n.xcore.xrep.xmr.nsg13_lv_nmos[vth][last] - v(irep)[last]
echo "vov_minus_vds = $&headroom"
.endc
.end
