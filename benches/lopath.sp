smoke test of vmix_core
XDUT rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp vdd 0 vmix_core
VDD vdd 0 {vdd}
VG vg 0 0.5
VLO lop 0 0.5
VLON lon 0 0.5
RRF rf 0 50
RD1 d1 0 1k
RD2 d2 0 1k
VB base 0 0.8
VC coll 0 {vdd}
RBAL balin 0 50
IREP vdd irep 200u
IREF vdd iref 200u
ISH vdd ishift 20u
VCLK clk 0 0
.control
op
print v(irep) v(iref) v(xdut.xrep.ishift) i(vc)
.endc
.end
