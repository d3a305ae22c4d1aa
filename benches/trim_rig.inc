* The trim path from power-up in the whole mixer as built, with its LO, RF and IF ports idle
.include ../circuits/vmix_top.spice

* SUPPLY AND REFERENCE CURRENT
* IREF ramps from zero as at power-up
VDD vdd 0 {vdd}
.param t_iref_ramp=10n
IREF 0 iref PWL(0 0 {t_iref_ramp} 50u)

* DUT
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top
RLO lo 0 50
RRF rf 0 50
RLOAD ifp ifn 100

* VOV - VDS PROBE
* A copy of the replica FET at the replica's gate and drain voltages, outside the core, so that its
* threshold can be read when the core is extracted. It carries its own mismatch draw.
EPROBE probesource 0 xtop.irep 0 1
RPROBE probesource probedrain 10
XMPROBE probedrain xtop.ishift 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
