.subckt rf_match pin core vss

* SHUNT COIL AT THE CORE
* 198 pH takes out part of the port's capacitance (about 12 - j28 ohm at 60 GHz with the LO on),
* so that the series coil needs less reactance of its own to reach 50 ohm.
LSH1 core sh1l 99p
RSH1 sh1l sh1 3.73         ; Q 10 at 60 GHz
LSH2 sh1 sh2l 99p
RSH2 sh2l vss 3.73

* SERIES COIL
* At 118 GHz its 102 ohm stands between the core and the trap, which is what lets the trap's few
* ohms pull the LO's second harmonic down at the pin.
LSE1 core se1l 69p
RSE1 se1l se1 2.60         ; 138 pH in all, Q 10 at 60 GHz
LSE2 se1 se2l 69p
RSE2 se2l pin 2.60

* 118 GHZ TRAP AT THE PIN
* Below its notch the trap is the 38 fF shunt capacitor of the match. The coil's loss is taken
* at 60 GHz like the others, which is about Q 20 at 118 GHz. The cap_cmim corners move the notch
* by 5 %, where the trap is still about 5 ohm.
LTR pin trl 65p            ; with 28.4 fF, 117 GHz
RTR trl trm 2.45           ; Q 10 at 60 GHz
XCTR trm vss cap_cmim w=4.3u l=4.3u

* COIL GROUND CAPACITANCE
XCGSH sh1 vss cap_cmim w=1.6u l=1.6u
XCGSE se1 vss cap_cmim w=1.6u l=1.6u

* WIRE LOADS
CWCORE core vss 1.0f       ; 10 um x 10 um TopMetal2, core edge to both coils
CWPIN pin vss 1.0f         ; 10 um x 10 um TopMetal2, series coil to the trap and the pin wire
.ends rf_match
