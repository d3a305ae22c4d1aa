.subckt lo_balun in outp outn ct vss

* PRIMARY
* 22 pH in three sections, each with its Q 10 loss at 60 GHz, returned to VSS
LP1 in p1l 7.33p
RP1 p1l p1 0.276
LP2 p1 p2l 7.33p
RP2 p2l p2 0.276
LP3 p2 p3l 7.33p
RP3 p3l vss 0.276

* SECONDARY, OUTP HALF
* 175 pH a half, which with the halves' mutual inductance resonates the mixer gates at 59 GHz
LA1 outp a1l 58.3p
RA1 a1l a1 2.2
LA2 a1 a2l 58.3p
RA2 a2l a2 2.2
LA3 a2 a3l 58.3p
RA3 a3l ct 2.2

* SECONDARY, OUTN HALF
LB3 ct b2l 58.3p
RB3 b2l b2 2.2
LB2 b2 b1l 58.3p
RB2 b1l b1 2.2
LB1 b1 b0l 58.3p
RB1 b0l outn 2.2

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
.ends lo_balun
