trim code by operating points, for the benches that run at a code of their own
.include dc_search.inc
.end
