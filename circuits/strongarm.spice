.subckt strongarm inp inn clk q qb vdd vss

* CLOCK
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT PAIR
* pMOS, since both inputs sit near 0.12 V
XMT tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM1 x1 inp tail vdd sg13_lv_pmos w=32u l=1u ng=8             ; 32 um2 each
XM2 x2 inn tail vdd sg13_lv_pmos w=32u l=1u ng=8

* KICKBACK HOLD
* 4 pF on each input. The tail edge couples charge through the input gates, and on the bare 600 ohm
* nodes that kick differed by 40 mV between replica and reference and flipped decisions.
XCKP inp vss cap_cmim w=52u l=52u
XCKN inn vss cap_cmim w=52u l=52u

* REGENERATION
* Half-micron channels cut the mismatch of the latch devices
XM3 outp outn x1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
XM4 outn outp x2 vdd sg13_lv_pmos w=8u l=0.5u ng=4
XM5 outp outn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XM6 outn outp vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* RESET LOW
XM7 outp clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM8 outn clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM9 x1 clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM10 x2 clkb vss vss sg13_lv_nmos w=1u l=0.13u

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
