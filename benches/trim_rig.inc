* The trim path from power-up with its neighbours as built: bias, core, LO path and IF amplifier idle

* SUPPLY AND REFERENCE CURRENT
* IREF ramps from zero as at power-up
VDD vdd 0 {vdd}
.param t_iref_ramp=10n
IREF 0 iref PWL(0 0 {t_iref_ramp} 50u)

* BIAS
* The replica, reference, level-shift, DAC bias and string currents pass through ammeters
XBIAS iref irepsrc irefsrc ishiftsrc idacsrc istringsrc iif ilo icmp vdd 0 bias_gen
VSENSEREP irepsrc irep 0
VSENSEREF irefsrc irefr 0
VSENSESHIFT ishiftsrc ishift 0
VSENSEDAC idacsrc idac 0
VSENSESTRING istringsrc istring 0

* CORE
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp icmp vdd 0 vmix_core

* LO PATH AND IF AMPLIFIER WITHOUT SIGNALS
XLOBUF lo base coll ilo vdd 0 lo_buffer
XBALUN balin lop lon vg 0 lo_balun
XIF d1 d2 ifp ifn iif vdd 0 if_amp
RLO lo 0 50
RRF rf 0 50
RLOAD ifp ifn 100

* GATE-BIAS DAC
XDAC b4 b3 b2 b1 b0 vg idac istring vdd 0 bias_dac

* VOV - VDS PROBE
* A copy of the replica FET at the replica's gate and drain voltages, outside the core, so that its
* threshold can be read when the core is extracted. It carries its own mismatch draw.
EPROBE probesource 0 irep 0 1
RPROBE probesource probedrain 10
XMPROBE probedrain ishift 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
