* Clock, reset and the trim controller through d_cosim, as every bench that runs the search drives them

* CLOCK AND RESET
* Reset is held while the bias generator and VG start up from zero IREF
.param t_release=380n
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VRSTN rstn 0 PWL(0 0 {t_release} 0 {t_release + 0.1n} {vdd})

* CONTROLLER
AIN [clk rstn cmp] [dclk drstn dcmp] tobits
ACTRL [dclk drstn dcmp] [db4 db3 db2 db1 db0 dstrobe ddone drange] controller
AOUT [db4 db3 db2 db1 db0 dstrobe ddone drange] [b4 b3 b2 b1 b0 strobe done range] tovolts
* One threshold for both levels: a band between them reads as X, and 0 to X to 1 is two rising edges
.model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model tovolts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
