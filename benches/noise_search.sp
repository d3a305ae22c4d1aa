trim search of the noise bench, run up to the LO start
.include chip_rig.inc
.include controller.inc

* RF PORT IDLE
RRF rf 0 50

.save v(done) v(range) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdd) v(xtop.vg)

.control
tran 100p $&t_rf
let last = length(time) - 1
let half = v(vdd)[0] / 2
let finished = v(done)[last] gt half
let code = 16*(v(b4)[last] gt half) + 8*(v(b3)[last] gt half) + 4*(v(b2)[last] gt half) + 2*(v(b1)[last] gt half) + (v(b0)[last] gt half)
let range_flag = v(range)[last] gt half
let vg_final = v(xtop.vg)[last]
echo "done = $&finished"
echo "code = $&code"
echo "range_err = $&range_flag"
echo "vg_v = $&vg_final"
.endc
.end
