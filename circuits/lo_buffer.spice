.subckt lo_buffer lo base coll ibias vdd vss

* LO TERMINATION
* 50 ohm to VSS sets the match, so the base takes only a small tap of the 0 dBm drive
XRT lo vss vss rppd w=6u l=0.88u

* BASE TAP
* 100 fF taps about -10 dBm onto the base. A stronger tap rectifies in the base-emitter junction
* and raises Q1's average current.
XCC lo base cap_cmim w=8.2u l=8.2u

* VBE REFERENCE
* Two emitters at 200 uA sit 20 mV below one, which leaves the bias mirror 0.24 V at 1.08 V and -20 C
XQD ibias ibias vss vss npn13G2 Nx=2
XCD ibias vss cap_cmim w=36u l=36u
* 300 ohm keeps the base source low for breakdown and still isolates the 59 GHz tap
XRB ibias base vss rppd w=1u l=0.9u

* COLLECTOR FEED
* The coil returns to VDD through 33 ohm, so the collector sits about 0.17 V below VDD.
* Without the drop Q1's VCE peaks at VDD plus the swing, above BVceo at 1.32 V.
XRF vdd vcc vss rppd w=20u l=2.3u
XCF vcc vss cap_cmim w=36u l=36u

* COLLECTOR COIL
* 150 pH with Q 10 at 60 GHz, tuned with Q1's collector and the reflected balun load
LC vcc coil 150p
RLC coil coll 5.65

* WIRE LOADS
CWLO lo vss 1.4f           ; 15 um x 10 um TopMetal2, termination and tap
CWBASE base vss 0.9f       ; 10 um x 3 um TopMetal1, tap and bias resistor
CWBIAS ibias vss 2.4f      ; 30 um x 0.5 um Metal2, VBE reference
CWVCC vcc vss 1.6f         ; 20 um x 5 um TopMetal2, feed resistor, bypass and coil
CWCOLL coll vss 0.8f       ; 10 um x 5 um TopMetal2, coil lead
.ends lo_buffer
