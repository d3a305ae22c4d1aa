.subckt strongarm inp inn clk q qb vdd vss

* CLOCK
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT PAIR
* pMOS, since both inputs sit near 0.12 V; 16 um2 each for a 3 sigma offset near 3 mV
XMT tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM1 x1 inp tail vdd sg13_lv_pmos w=16u l=1u ng=4
XM2 x2 inn tail vdd sg13_lv_pmos w=16u l=1u ng=4

* REGENERATION
XM3 outp outn x1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4 outn outp x2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM5 outp outn vss vss sg13_lv_nmos w=2u l=0.13u
XM6 outn outp vss vss sg13_lv_nmos w=2u l=0.13u

* RESET LOW
XM7 outp clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM8 outn clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM9 x1 clkb vss vss sg13_lv_nmos w=1u l=0.13u
XM10 x2 clkb vss vss sg13_lv_nmos w=1u l=0.13u

* NOR LATCH
* Both outputs sit low in reset, so the latch holds the last decision; q high means inp below inn
XL1P1 la1 qi vdd vdd sg13_lv_pmos w=2u l=0.13u
XL1P2 qbi outn la1 vdd sg13_lv_pmos w=2u l=0.13u
XL1N1 qbi qi vss vss sg13_lv_nmos w=0.5u l=0.13u
XL1N2 qbi outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XL2P1 la2 qbi vdd vdd sg13_lv_pmos w=2u l=0.13u
XL2P2 qi outp la2 vdd sg13_lv_pmos w=2u l=0.13u
XL2N1 qi qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
XL2N2 qi outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT INVERTERS
XIQP qb qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XIQN qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u
XIBP q qbi vdd vdd sg13_lv_pmos w=1u l=0.13u
XIBN q qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends strongarm
