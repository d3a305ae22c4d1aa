.include mixer_pair.spice
.include replica.spice
.include strongarm.spice

.subckt vmix_core rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp icmp vdd vss

* RF INPUT
* 0.5 pF: 5 ohm at 60 GHz in series with the 50 ohm source
XCRF rf rfi cap_cmim w=18u l=18u
XPAIR rfi d1 d2 lop lon vss mixer_pair

* LO BUFFER TRANSISTOR
* Eight emitters average about 5 mA with the LO on. The coil and the bias are in lo_buffer.
XQ1 coll base vss vss npn13G2 Nx=8
* 1 pF (2.7 ohm at 59 GHz) blocks DC, because the balun primary returns to VSS and the collector sits near VDD
XCB coll balin cap_cmim w=26u l=26u

* TRIM SENSOR
XREP vg irep iref ishift vss replica
XCMP irep iref clk cmp cmpb icmp vdd vss strongarm
.ends vmix_core
