* The whole mixer after the product's own search: IREF ramped from zero, LO and RF from t_rf
.include timing.inc
.param t_lo={t_rf}
.include mixer_rig.inc

* REFERENCE
IREF 0 iref PWL(0 0 10n 50u)

* STEP GRID
* Breakpoints every 0.5 ps hold the step in the IF window and the nanosecond before it, so that the
* settling check compares two windows on the same grid. ngspice shortens the step after every
* breakpoint, so a grid from the LO start would cost four times the points of the windows themselves.
VGRID grid 0 PULSE(0 1 {t_window - 1e-9} 0.5p 0.5p 0.5p 2p)
RGRID grid 0 1k
