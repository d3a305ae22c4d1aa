drawn core with its LO path and IF amplifier loads: LO leakage to the RF port at 59 GHz
.include ../circuits/lo_buffer.spice
.include ../circuits/lo_balun.spice
.include ../circuits/if_amp.spice

* DEVICE UNDER TEST
XCORE rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp icmp vdd 0 vmix_core
XBUF lo base coll ibias vdd 0 lo_buffer
XBAL balin lop lon vg 0 lo_balun
XIF d1 d2 ifp ifn ibif vdd 0 if_amp

* SUPPLY AND BIAS CURRENTS
VDD vdd 0 {vdd}
IBIAS vdd ibias 200u
IIF vdd ibif 500u

* GATE BIAS
* The replica's 20 uA level-shift current returns through the 5 kohm, which lifts VG to about 0.5 V
VGS vgsrc 0 0.4
RVG vgsrc vg 5k

* PORT LOADS
RRF rf 0 50
RLOAD ifp ifn 100

* TRIM SENSOR IDLE
IREP vdd irep 200u
IREF vdd iref 200u
ISH vdd ishift 20u
ICMP icmp 0 37.5u
VCLK clk 0 0

* LO SOURCE
* 0 dBm available from 50 ohm, ramped in over 100 ps from 100 ps
BLO losrc 0 V = 0.632*sin(2*pi*59e9*(time-100p))*min(max((time-100p)/100p, 0), 1)
RLO losrc lo 50

.control
save v(rf) v(lop) v(lon)
tran 0.5p 3n 1.9n 0.5p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(rf) v(lop) v(lon)
let last = length(time) - 1
echo "points = $&last"
.endc
.end
