LO path at 59 GHz: lo_buffer, Q1 and Cb in the core, lo_balun into the mixer gates

* DEVICE UNDER TEST
.include ../circuits/vmix_top.spice
XCORE rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp icmp vdd 0 vmix_core
XBUF lo qbase coll ibias vddlo 0 lo_buffer
XBAL balin lop lon vg 0 lo_balun

* ROUTES
* Pins that this bench leaves out are tied to ground
XWIRES rf lo 0 0 0 0 0 0 0 0 clk cmp lop lon d1 d2 base coll balin vg irep iref ishift 0 0 0 ibias 0 vmix_wires

* SUPPLIES
* The LO buffer has its own source, so its current is read apart from the trim sensor's
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
IBIAS vddlo ibias 200u
VQB qbase base 0

* GATE BIAS
* The replica's 20 uA level-shift current returns through the 5 kohm, which lifts VG to about 0.5 V
VGS vgsrc 0 0.4
RVG vgsrc vg 5k

* LOADS
RRF rf 0 50
RD1 d1 d1c 100
CD1 d1c 0 0.1p
RD2 d2 d2c 100
CD2 d2c 0 0.1p

* TRIM SENSOR IDLE
IREP vdd irep 200u
IREF vdd iref 200u
ISH vdd ishift 20u
VCLK clk 0 0

* LO SOURCE
* 0 dBm available from 50 ohm, ramped in over 100 ps from 100 ps
BLO losrc 0 V = 0.632*sin(2*pi*59e9*(time-100p))*min(max((time-100p)/100p, 0), 1)
RLO losrc lo 50

.control
save v(lop) v(lon) v(coll) v(base) v(ibias) v(vg) v(vddlo) i(vddlo) i(vqb)
tran 0.5p 2.5n 1.4n 0.5p

* GATE SWING
* Measures write to /dev/null, so only the figures echoed at the end are judged
meas tran lop_max max v(lop) from=1.5n to=2.5n > /dev/null
meas tran lop_min min v(lop) from=1.5n to=2.5n > /dev/null
meas tran lon_max max v(lon) from=1.5n to=2.5n > /dev/null
meas tran lon_min min v(lon) from=1.5n to=2.5n > /dev/null
let lop_peak_v = (lop_max - lop_min)/2
let lon_peak_v = (lon_max - lon_min)/2

* GATE FUNDAMENTALS
* The window holds exactly 59 LO periods
let wcos = cos(2*pi*59e9*time)
let wsin = sin(2*pi*59e9*time)
let pcos = v(lop)*wcos
let psin = v(lop)*wsin
let ncos = v(lon)*wcos
let nsin = v(lon)*wsin
meas tran pc integ pcos from=1.5n to=2.5n > /dev/null
meas tran ps integ psin from=1.5n to=2.5n > /dev/null
meas tran nc integ ncos from=1.5n to=2.5n > /dev/null
meas tran ns integ nsin from=1.5n to=2.5n > /dev/null
let dot = pc*nc + ps*ns
let cross = pc*ns - ps*nc
let lo_phase_deg = atan(cross/dot)*180/pi
if dot < 0
  let lo_phase_deg = lo_phase_deg + 180
end
let lo_imbalance_db = 20*log10(sqrt(pc^2 + ps^2)/sqrt(nc^2 + ns^2))
let lop_fund_v = 2e9*sqrt(pc^2 + ps^2)

* Q1 COLLECTOR
meas tran coll_max max v(coll) from=1.5n to=2.5n > /dev/null
meas tran coll_min min v(coll) from=1.5n to=2.5n > /dev/null
let vcb = v(coll) - v(base)
meas tran vcb_min min vcb from=1.5n to=2.5n > /dev/null
let coll_peak_v = (coll_max - coll_min)/2
let q1_vce_peak_v = coll_max
let q1_vcb_min_v = vcb_min

* CURRENTS AND BIAS
meas tran isupply avg i(vddlo) from=1.5n to=2.5n > /dev/null
meas tran ibase avg i(vqb) from=1.5n to=2.5n > /dev/null
let pbase = v(base)*i(vqb)
meas tran pbase_total avg pbase from=1.5n to=2.5n > /dev/null
meas tran vbase avg v(base) from=1.5n to=2.5n > /dev/null
meas tran vbias avg v(ibias) from=1.5n to=2.5n > /dev/null
meas tran vg_v avg v(vg) from=1.5n to=2.5n > /dev/null
let lo_supply_ma = -isupply*1e3
let q1_base_ua = ibase*1e6
let q1_drive_dbm = 10*log10((pbase_total - vbase*ibase)*1e3)
let ibias_headroom_v = v(vddlo)[0] - vbias

echo "lop_peak_v = $&lop_peak_v"
echo "lon_peak_v = $&lon_peak_v"
echo "lop_fund_v = $&lop_fund_v"
echo "lo_phase_deg = $&lo_phase_deg"
echo "lo_imbalance_db = $&lo_imbalance_db"
echo "coll_peak_v = $&coll_peak_v"
echo "q1_vce_peak_v = $&q1_vce_peak_v"
echo "q1_vcb_min_v = $&q1_vcb_min_v"
echo "lo_supply_ma = $&lo_supply_ma"
echo "q1_base_ua = $&q1_base_ua"
echo "q1_drive_dbm = $&q1_drive_dbm"
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "vg_v = $&vg_v"
.endc
.end
