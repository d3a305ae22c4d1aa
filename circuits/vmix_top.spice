.subckt vmix_top rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd vss

* BIAS
XBIAS iref irep irefr ishift idac iif ilo icmp vdd vss bias_gen

* CORE
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp icmp vdd vss vmix_core

* LO PATH
XLOBUF lo base coll ilo vdd vss lo_buffer
XBALUN balin lop lon vg vss lo_balun

* GATE BIAS
XDAC b4 b3 b2 b1 b0 vg idac vdd vss bias_dac

* IF
XIF d1 d2 ifp ifn iif vdd vss if_amp
.ends vmix_top
