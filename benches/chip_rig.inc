* The whole mixer as the chip, ifbw and gaincode benches drive it: LO from t_rf, IF into 100 ohm
.include ../circuits/vmix_top.spice
.include timing.inc

.param lo_dbm=0
.param lo_emf={2*sqrt(2*50*1m*pwr(10, lo_dbm/10))}

* DUT
* The blocks are wired as in vmix_top, with a sense source in the replica's feed
XBIAS iref irepfeed irefr ishift idac istring iif ilo icmp vdd 0 bias_gen
VSENSE irepfeed irep 0
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift strobe cmp icmp vdd 0 vmix_core
XLOBUF lo base coll ilo vdd 0 lo_buffer
XBALUN balin lop lon vg 0 lo_balun
XDAC b4 b3 b2 b1 b0 vg idac istring vdd 0 bias_dac
XIF d1 d2 ifp ifn iif vdd 0 if_amp
XWIRES rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp lop lon d1 d2 base coll balin vg irep irefr ishift idac istring iif ilo 0 vmix_wires

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref PWL(0 0 10n 50u)

* LO FROM 50 OHM
VLO losource 0 SIN(0 {lo_emf} 59G {t_rf})
RLO losource lo 50

* IF LOAD
RLOAD ifp ifn 100

* INTEGRATION
* Trapezoidal steps reach the same IF power as gear (within 0.02 dB at tt) with 28 % fewer points
.option method=trap

* STEP GRID
* Breakpoints every 0.5 ps hold the step in the IF window and the nanosecond before it, so that the
* settling check compares two windows on the same grid. ngspice shortens the step after every
* breakpoint, so a grid from the LO start would cost four times the points of the windows themselves.
VGRID grid 0 PULSE(0 1 {t_window - 1e-9} 0.5p 0.5p 0.5p 2p)
RGRID grid 0 1k
