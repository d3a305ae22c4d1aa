* two comparator halves with one clock and the substrate
.subckt vmix_core irep iref clk vss
X0 xcmp_x1 xcmp_pb xcmp_tail vss sg13_lv_pmos w=2u l=1u
Cw0 xcmp_x1 xcmp_tail 1.2f
Cw1 xcmp_x2 xcmp_tail 1.0e-15
Cw2 xcmp_x1 vss 0.5f
Cw3 vss xcmp_x2 0.5f
Cw4 xcmp_x1 vss 0.25f
Cw5 xcmp_outp xcmp_clkr 2e-16
Cw6 irep clk 30a
Cw7 xcmp_x1 xcmp_x1 5f
.ends vmix_core
.subckt other xcmp_x1 xcmp_tail
C0 xcmp_x1 xcmp_tail 9p
.ends other
