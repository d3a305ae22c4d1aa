mixer pair with an ideal antiphase LO on its gates
.param vgate=0.5 lo_peak=0.7
.param rf_emf={2*sqrt(2*50*1m*pwr(10, -30/10))}
.include ../circuits/vmix_top.spice
XCORE rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp icmp vdd 0 vmix_core
XWIRES rf 0 0 0 0 0 0 0 0 0 clk cmp lop lon d1 d2 base coll balin vg irep iref ishift 0 0 0 0 0 vmix_wires
VDD vdd 0 {vdd}
VLOP lop 0 SIN({vgate} {lo_peak} 59G 0 0 0)
VLON lon 0 SIN({vgate} {lo_peak} 59G 0 0 180)
VRF rfsource 0 SIN(0 {rf_emf} 60G)
RRF rfsource rf 50
* IF AMPLIFIER INPUT STAND-IN
* The input coil with its loss and 40 ohm, into Cin and the 2 kohm base bias
LT1 d1 l1 265p
RT1 l1 n1 50
CIN1 n1 0 40f
RB1 n1 0 2k
LT2 d2 l2 265p
RT2 l2 n2 50
CIN2 n2 0 40f
RB2 n2 0 2k
VG vg 0 {vgate}
VB base 0 0.85
RC coll vdd 20
RBAL balin 0 50
IREP vdd irep 200u
IREF vdd iref 200u
ISH vdd ishift 20u
VCLK clk 0 0
EIFP ifp 0 n1 0 1
EIFN ifn 0 n2 0 1
VGRID grid 0 PULSE(0 1 0 0.5p 0.5p 0.5p 2p)
RGRID grid 0 1k
.save v(ifp) v(ifn) v(rf)
.tran 0.5p 15n
.control
run
set wr_singlescale
set wr_vecnames
wrdata mixpair.dat v(ifp) v(ifn) v(rf)
.endc
.end
