* The whole mixer as the chip, ifbw, gaincode, settling and isolation benches drive it: LO from t_lo, IF into 100 ohm
.include ../circuits/vmix_top.spice

.param lo_ghz=59
.param lo_dbm=0
.param lo_emf={2*sqrt(2*50*1m*pwr(10, lo_dbm/10))}
.param rf_ghz={lo_ghz + 1}

* DUT
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top

* VOV - VDS PROBE
* A copy of the replica FET at the replica's gate and drain voltages, outside the core, so that its
* threshold can be read when the core is extracted. It carries its own mismatch draw.
EPROBE probesource 0 xtop.irep 0 1
RPROBE probesource probedrain 10
XMPROBE probedrain xtop.ishift 0 0 sg13_lv_nmos w=4u l=0.13u ng=4

* SUPPLY
VDD vdd 0 {vdd}

* LO FROM 50 OHM
VLO losource 0 SIN(0 {lo_emf} {lo_ghz*1e9} {t_lo})
RLO losource lo 50

* IF LOAD
RLOAD ifp ifn 100

* INTEGRATION
* Trapezoidal steps reach the same IF power as gear (within 0.02 dB at tt) with 28 % fewer points
.option method=trap
