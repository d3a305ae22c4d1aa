.subckt rf_match pin core vss

* SHUNT COIL AT THE CORE
* 198 pH takes out part of the port's capacitance (about 12 - j28 ohm at 60 GHz with the LO on),
* so that the series coil needs less reactance of its own to reach 50 ohm.
LSH core shl 198p
RSH shl vss 7.46           ; Q 10 at 60 GHz

* SERIES COIL
* At 118 GHz its 102 ohm stands between the core and the trap, which is what lets the trap's few
* ohms pull the LO's second harmonic down at the pin.
LSE core sel 138p
RSE sel pin 5.20           ; Q 10 at 60 GHz

* 118 GHZ TRAP AT THE PIN
* Below its notch the trap is the 38 fF shunt capacitor of the match. The coil's loss is taken
* at 60 GHz like the others, which is about Q 20 at 118 GHz. The cap_cmim corners move the notch
* by 5 %, where the trap is still about 5 ohm.
LTR pin trl 65p            ; with 28.4 fF, 117 GHz
RTR trl trm 2.45           ; Q 10 at 60 GHz
XCTR trm vss cap_cmim w=4.3u l=4.3u

* STEP CONTROL OF THE COILS
* Each ideal coil carries a 10 mA loop current from a source across it alone. A linear coil
* passes it with no voltage, so no other current or voltage changes, but ngspice then judges the
* coil's step error against that flux instead of the coil's own few tenths of a milliampere.
* Without these sources the chip bench at tt took about 10 k more points (60 k against 50 k).
IFSH shl core 10m
IFSE sel core 10m
IFTR trl pin 10m

* GROUND AND WIRE CAPACITANCE
* Each coil's ground capacitance (about 4 fF) is split between its ends and joined to the
* wire loads there, so that no small capacitance sits between two coils.
CCORE core vss 5.1f        ; both coils' halves and 10 um x 10 um TopMetal2 to the core edge
CPIN pin vss 3.1f          ; the series coil's half and 10 um x 10 um TopMetal2 to the pin wire
.ends rf_match
