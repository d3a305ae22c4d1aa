.subckt rf_match pin core vss

* SERIES COIL
* The core's port is about 28 - j36 ohm at 60 GHz with the LO on (74 ohm in parallel with 46 fF),
* and it moves with the RF because the image returns through the drains' IF network. 153 pH and the
* trap's 28.4 fF at the pin form a low-pass L section from there to 50 ohm, sized for the worst
* return loss over 57 to 64 GHz. At 118 GHz its 113 ohm stands between the core and the trap,
* which is what lets the trap's few ohms pull the LO's second harmonic down at the pin.
LSE core sel 153p
RSE sel pin 5.77           ; Q 10 at 60 GHz

* 118 GHZ TRAP AT THE PIN
* Below its notch the trap is the shunt capacitor of the match. The coil's loss is taken at 60 GHz
* like the others, which is about Q 20 at 118 GHz. The cap_cmim corners move the notch by 5 %,
* where the trap is still about 5 ohm.
LTR pin trl 65p            ; with 28.4 fF, 117 GHz
RTR trl trm 2.45           ; Q 10 at 60 GHz
XCTR trm vss cap_cmim w=4.3u l=4.3u

* CORE NODE BLEED
* The node between the series coil and Crf has no other DC path
XRBL core vss vss rppd w=0.5u l=19u

* GROUND AND WIRE CAPACITANCE
* The series coil's ground capacitance (about 4 fF) is split between its ends and joined to the
* wire loads there.
CCORE core vss 3.1f        ; the coil's half and 10 um x 10 um TopMetal2 to the core edge
CPIN pin vss 3.1f          ; the coil's half and 10 um x 10 um TopMetal2 to the pin wire
.ends rf_match
