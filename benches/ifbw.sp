IF bandwidth: trim search, then eight RF tones converted at once
.include chip_rig.inc
.include controller.inc

* Ten tones at -40 dBm peak together at -20 dBm, far below the compression point
.param tone_dbm=-40
.param tone_emf={2*sqrt(2*50*1m*pwr(10, tone_dbm/10))}

* RF TONES BELOW THE LO
* Read only for the RF port's reflection. Their IFs (1.5 and 2.5 GHz) are kept off those of the
* tones above the LO, because a tone and its image would land on one IF and mix back at both.
VL1 rfsource l1 SIN(0 {tone_emf} 57.5G {t_rf})
VL2 l1 l2 SIN(0 {tone_emf} 56.5G {t_rf})

* RF TONES FROM 50 OHM, IF AT 0.5 TO 8 GHZ
VT1 l2 t1 SIN(0 {tone_emf} 59.5G {t_rf})
VT2 t1 t2 SIN(0 {tone_emf} 60G {t_rf})
VT3 t2 t3 SIN(0 {tone_emf} 61G {t_rf})
VT4 t3 t4 SIN(0 {tone_emf} 62G {t_rf})
VT5 t4 t5 SIN(0 {tone_emf} 63G {t_rf})
VT6 t5 t6 SIN(0 {tone_emf} 64G {t_rf})
VT7 t6 t7 SIN(0 {tone_emf} 65G {t_rf})
VT8 t7 0 SIN(0 {tone_emf} 67G {t_rf})
RRF rfsource rf 50

.save v(ifp) v(ifn) v(rf) v(rfsource) v(done) v(vdd)
.control
* Steps of at most 1 ns before the LO starts, as in the chip bench
tran 100p $&t_ifbw_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata ifbw.dat v(ifp) v(ifn) v(rf) v(rfsource)
let last = length(time) - 1
let finished = v(done)[last] gt v(vdd)[0] / 2
echo "done = $&finished"
.endc
.end
