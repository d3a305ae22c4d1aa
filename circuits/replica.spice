.subckt replica vg vrep vref ishift vss

* REPLICA FET
* Two mixer fingers need about 1 V of gate for 600 ohm at 200 uA, hence the 0.4 V shift above VG
XMR vrep ishift vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* LEVEL SHIFT
* 20 uA across 20 kohm
XRS ishift vg vss rppd w=0.5u l=38.65u

* REFERENCE
* 585 ohm: one DAC step moves the replica about 5 %, so the reference sits half a step under 600 ohm
XRR vref vss vss rppd w=2u l=4.24u
.ends replica
