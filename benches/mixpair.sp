mixer pair with an ideal antiphase LO on its gates
.param vgate=0.5 lo_peak=0.7
* Cin follows Rt from the first plan's 20 ohm into 0.5 pF to the built 100 ohm into 80 fF
.param rt=100 cin={0.5p - (rt - 20)*5.25f}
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
RT1 d1 n1 {rt}
CIN1 n1 0 {cin}
RB1 n1 0 2k
RT2 d2 n2 {rt}
CIN2 n2 0 {cin}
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
