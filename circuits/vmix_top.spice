.subckt vmix_top rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd vss

* BIAS
XBIAS iref irep irefr ishift idac istring iif ilo icmp vdd vss bias_gen

* RF MATCH
XMATCH rf rfcore vss rf_match

* CORE
XCORE rfcore lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp icmp vdd vss vmix_core

* LO PATH
XLOBUF lo base coll ilo vdd vss lo_buffer
XBALUN balin lop lon vg vss lo_balun

* GATE BIAS
XDAC b4 b3 b2 b1 b0 vg idac istring vdd vss bias_dac

* IF
XIF d1 d2 ifp ifn iif vdd vss if_amp

* ROUTES
XWIRES rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp lop lon d1 d2 base coll balin vg irep irefr ishift idac istring iif ilo vss vmix_wires
.ends vmix_top

.subckt vmix_wires rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp lop lon d1 d2 base coll balin vg irep irefr ishift idac istring iif ilo vss

* WIRE LOADS
* Routes between the blocks, outside the core
CRF rf vss 3.8f            ; 40 um x 10 um TopMetal2, pin to rf_match
CLO lo vss 3.8f            ; 40 um x 10 um TopMetal2, pin to the termination
CBASE base vss 2.3f        ; 25 um x 3 um TopMetal1, tap to Q1
CCOLL coll vss 2.0f        ; 25 um x 5 um TopMetal2, Q1 to the collector coil
CBALIN balin vss 1.6f      ; 20 um x 5 um TopMetal2, Cb to the primary
CLOP lop vss 1.8f          ; 25 um x 3 um TopMetal2, secondary to the core edge
CLON lon vss 1.8f          ; 25 um x 3 um TopMetal2
CD1 d1 vss 3.4f            ; 40 um x 2 um TopMetal1, core edge to the IF input coil
CD2 d2 vss 3.4f            ; 40 um x 2 um TopMetal1
CIFP ifp vss 5.5f          ; 60 um x 3 um TopMetal1, collectors to the pin
CIFN ifn vss 5.5f          ; 60 um x 3 um TopMetal1
CVG vg vss 11.2f           ; 150 um x 1 um Metal3, DAC to centre tap and core
CIREP irep vss 9.4f        ; 120 um x 0.5 um Metal2
CIREFR irefr vss 9.4f      ; 120 um x 0.5 um Metal2
CISHIFT ishift vss 9.4f    ; 120 um x 0.5 um Metal2
CIDAC idac vss 11.8f       ; 150 um x 0.5 um Metal2
CISTRING istring vss 11.8f ; 150 um x 0.5 um Metal2
CIIF iif vss 11.8f         ; 150 um x 0.5 um Metal2
CILO ilo vss 11.8f         ; 150 um x 0.5 um Metal2
CIREF iref vss 4.7f        ; 60 um x 0.5 um Metal2
CSTROBE strobe vss 7.9f    ; 100 um x 0.5 um Metal2
CCMP cmp vss 7.9f          ; 100 um x 0.5 um Metal2
CB4 b4 vss 7.9f            ; 100 um x 0.5 um Metal2
CB3 b3 vss 7.9f            ; 100 um x 0.5 um Metal2
CB2 b2 vss 7.9f            ; 100 um x 0.5 um Metal2
CB1 b1 vss 7.9f            ; 100 um x 0.5 um Metal2
CB0 b0 vss 7.9f            ; 100 um x 0.5 um Metal2
.ends vmix_wires

