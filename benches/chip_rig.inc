* The whole mixer as the chip and ifbw benches drive it: search after reset, LO from t_rf, IF into 100 ohm
.include ../circuits/vmix_top.spice

.param lo_dbm=0
.param lo_emf={2*sqrt(2*50*1m*pwr(10, lo_dbm/10))}

* DUT
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top
VDD vdd 0 {vdd}
IREF 0 iref PWL(0 0 10n 50u)

* LO FROM 50 OHM
VLO losource 0 SIN(0 {lo_emf} 59G {t_rf})
RLO losource lo 50

* IF LOAD
RLOAD ifp ifn 100

.include controller.inc

* INTEGRATION
* Trapezoidal steps reach the same IF power as gear (within 0.02 dB at tt) with 28 % fewer points
.option method=trap

* STEP GRID
* Breakpoints every 0.5 ps hold the step inside the IF window only. ngspice shortens the step after
* every breakpoint, so a grid from the LO start would cost four times the points of the window itself.
VGRID grid 0 PULSE(0 1 {t_window} 0.5p 0.5p 0.5p 2p)
RGRID grid 0 1k
