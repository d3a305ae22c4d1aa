.subckt replica vg vrep vref ishift vss

* REPLICA FET
* Two fingers of the mixer device; 200 uA at 120 mV keeps it in triode
XMR vrep ishift vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* LEVEL SHIFT
* 20 uA across 10 kohm lifts the replica gate 0.2 V above VG
XRS ishift vg vss rppd w=0.5u l=19u

* REFERENCE
* 600 ohm less half a step, carrying the mirrored 200 uA
XRR vref vss vss rppd w=2u l=4.4u
.ends replica
