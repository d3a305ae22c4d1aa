.subckt lo_balun in outp outn ct vss

* PRIMARY
* 14.3 pH in three sections, each with its Q 10 loss at 60 GHz, returned to VSS
LP1 in p1l 4.78p
RP1 p1l p1 0.18
LP2 p1 p2l 4.78p
RP2 p2l p2 0.18
LP3 p2 p3l 4.78p
RP3 p3l vss 0.18

* SECONDARY, OUTP HALF
* 111 pH a half, which with the halves' mutual inductance resonates the extracted mixer gates at 59 GHz
LA1 outp a1l 37p
RA1 a1l a1 1.395
LA2 a1 a2l 37p
RA2 a2l a2 1.395
LA3 a2 a3l 37p
RA3 a3l ct 1.395

* SECONDARY, OUTN HALF
LB3 ct b2l 37p
RB3 b2l b2 1.395
LB2 b2 b1l 37p
RB2 b1l b1 1.395
LB1 b1 b0l 37p
RB1 b0l outn 1.395

* COUPLING
* The two secondary halves are interwound (0.6), and each couples to its primary section at 0.671,
* so the whole secondary couples to the primary at 0.75. The tight half coupling lifts the common
* mode resonance to about twice 59 GHz, which keeps the inter-winding charge out of the gate balance.
K1A LP1 LA1 0.671
K1B LP1 LB1 0.671
K2A LP2 LA2 0.671
K2B LP2 LB2 0.671
K3A LP3 LA3 0.671
K3B LP3 LB3 0.671
KS1 LA1 LB1 0.6
KS2 LA2 LB2 0.6
KS3 LA3 LB3 0.6

* INTER-WINDING CAPACITANCE
XCW1A p1 a1 cap_cmim w=1.6u l=1.6u
XCW1B p1 b1 cap_cmim w=1.6u l=1.6u
XCW2A p2 a2 cap_cmim w=1.6u l=1.6u
XCW2B p2 b2 cap_cmim w=1.6u l=1.6u

* GROUND CAPACITANCE
XCG1 p1 vss cap_cmim w=1.6u l=1.6u
XCG2 p2 vss cap_cmim w=1.6u l=1.6u
XCGA1 a1 vss cap_cmim w=1.6u l=1.6u
XCGA2 a2 vss cap_cmim w=1.6u l=1.6u
XCGB1 b1 vss cap_cmim w=1.6u l=1.6u
XCGB2 b2 vss cap_cmim w=1.6u l=1.6u

* CENTRE TAP BYPASS
* 3.2 pF with the DAC's 5 kohm series resistor sets the 16 ns VG filter
XCT ct vss cap_cmim w=46u l=46u

* WIRE LOADS
CWIN in vss 0.8f           ; 10 um x 5 um TopMetal2, primary lead
CWOUTP outp vss 0.7f       ; 10 um x 3 um TopMetal2, secondary lead
CWOUTN outn vss 0.7f       ; 10 um x 3 um TopMetal2, secondary lead
CWCT ct vss 1.3f           ; 15 um x 2 um TopMetal1, centre tap to its bypass
.ends lo_balun
