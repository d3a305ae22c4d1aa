.subckt mixer_pair rf d1 d2 lop lon vss

* SWITCHING PAIR
* 20 fingers of 1 um, double contacted: about 20 ohm on at the LO peak, 35 fF of gate
XM1 d1 lop vss vss sg13_lv_nmos w=20u l=0.13u ng=20
XM2 d2 lon vss vss sg13_lv_nmos w=20u l=0.13u ng=20

* RF TIE
* 150 fF: 18 ohm at 60 GHz, 350 ohm at 3 GHz against a drain IF source of about 50 ohm
XCT1 rf d1 cap_cmim w=10u l=10u
XCT2 rf d2 cap_cmim w=10u l=10u

* RF NODE BLEED
* The node between Crf and the ties has no other DC path
XRB rf vss vss rppd w=0.5u l=8u
.ends mixer_pair
