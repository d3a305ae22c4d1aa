.subckt vmix_core rf lop lon d1 d2 base coll balin vg irep iref ishift clk cmp icmp vdd vss
X0 xcmp_x1 xcmp_pb xcmp_tail vdd sg13_lv_pmos ad=0.38p pd=2.38u w=2u l=1u
X5 d1 lop vss vss sg13_lv_nmos ad=0.195p w=1u l=0.13u
X68 rfi vss vss rppd l=8u w=0.5u b=0
.ends vmix_core
