.subckt replica vg vrep vref ishift vss

* REPLICA FET
* Four mixer fingers reach 600 ohm at 200 uA with the gate near 0.7 V at tt. Two fingers needed
* about 1 V, which left the level-shift mirror no headroom at 1.08 V.
XMR vrep ishift vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* LEVEL SHIFT
* 20 uA across 10 kohm
XRS ishift vg vss rppd w=0.5u l=19u

* REFERENCE
* 579 ohm at tt. It carries 19.5 drop reference branch currents, each inversely proportional to
* the rppd corner, so its drop (118 mV at tt) does not follow that corner.
XRR vref vss vss rppd w=2u l=4.22u
.ends replica
