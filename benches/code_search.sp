trim code by operating points, for the benches that run at a code of their own
.include dc_search.inc

* RF PORT IDLE
RRF rf 0 50
.end
