.subckt strongarm inp inn clk q qb ibias vdd vss

* CLOCK
* The reset switches let go about 0.2 ns after the tail turns on. Released together, the input
* pair drew its channel charge from x1 and x2 and pulled them 0.6 V below VSS.
* Every clock device is drawn as two mirrored halves of at least 0.3 um. XMDP and XMDN were
* widened from 0.5u/0.5u and 0.3u/0.5u at the same W/L, which keeps the delay.
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCN clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XMDP clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.6u
XMDN clkd clkb vss vss sg13_lv_nmos w=0.6u l=1u
XMRP clkr clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRN clkr clkd vss vss sg13_lv_nmos w=0.6u l=0.13u

* PREAMPLIFIER
* Always on. The rppd loads hold the outputs near 0.36 V, where the StrongARM pair still has 0.7 V
* of VSG at 1.08 V. The inputs sit near 0.12 V, so the pair's wells are on VDD: with them on the
* tail the pair kept only 60 mV across it at fast_hot and fell into triode (gain 1.8).
XMPB ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMPT ptail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2          ; 37.5 uA
XMPA pa inp ptail vdd sg13_lv_pmos w=48u l=0.5u ng=8          ; 24 um2 each, wide for gm
XMPN pb inn ptail vdd sg13_lv_pmos w=48u l=0.5u ng=8
XRLA pa vss vss rppd w=0.5u l=37.5u                           ; 19 kohm
XRLB pb vss vss rppd w=0.5u l=37.5u

* KICKBACK HOLD
* 0.2 pF on each preamplifier output absorbs the StrongARM tail edge. Without it the outputs
* jumped 130 mV and the preamplifier drains kicked the sensor nodes by 23 mV during the decision.
XCPA pa vss cap_cmim w=11u l=11u
XCPB pb vss cap_cmim w=11u l=11u

* STRONGARM INPUT PAIR
* A lower inp raises pa and lowers pb, so pb drives the side that wins outp
* The tail switch is narrow and long, so it also limits the pair's current. As a 4u/0.13u switch it
* left the pair at about 0.6 V of overdrive at fast_hot, and the StrongARM's own offset had a sigma
* of 12.6 mV there (schematic, 10 samples).
XMT tail clkb vdd vdd sg13_lv_pmos w=1u l=0.5u
XM1 x1 pb tail vdd sg13_lv_pmos w=4u l=1u ng=2
XM2 x2 pa tail vdd sg13_lv_pmos w=4u l=1u ng=2

* REGENERATION
XM3 outp outn x1 vdd sg13_lv_pmos w=2u l=0.5u
XM4 outn outp x2 vdd sg13_lv_pmos w=2u l=0.5u
XM5 outp outn vss vss sg13_lv_nmos w=1u l=0.5u
XM6 outn outp vss vss sg13_lv_nmos w=1u l=0.5u

* RESET LOW
XM7 outp clkr vss vss sg13_lv_nmos w=1u l=0.13u
XM8 outn clkr vss vss sg13_lv_nmos w=1u l=0.13u
XM9 x1 clkr vss vss sg13_lv_nmos w=1u l=0.13u
XM10 x2 clkr vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT BUFFERS
* Equal inverters isolate the regeneration nodes from the latch. Driving the latch gates directly
* loaded outp and outn by its state, which repeated the last decision for up to 18 mV at fast_hot.
XBPP outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XBPN outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XBNP outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XBNN outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u

* NAND LATCH
* Both buffers sit high in reset, so the latch holds the last decision between strobes
XLAP1 qi outpb vdd vdd sg13_lv_pmos w=1u l=0.13u
XLAP2 qi qbi vdd vdd sg13_lv_pmos w=1u l=0.13u
XLAN1 qi outpb la1 vss sg13_lv_nmos w=1u l=0.13u
XLAN2 la1 qbi vss vss sg13_lv_nmos w=1u l=0.13u
XLBP1 qbi outnb vdd vdd sg13_lv_pmos w=1u l=0.13u
XLBP2 qbi qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XLBN1 qbi outnb lb1 vss sg13_lv_nmos w=1u l=0.13u
XLBN2 lb1 qi vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT INVERTERS
* A lower inp wins outp, which sets qi and raises q
XIQP q qbi vdd vdd sg13_lv_pmos w=1u l=0.13u
XIQN q qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
XIBP qb qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XIBN qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends strongarm
