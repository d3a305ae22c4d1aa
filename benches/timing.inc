* LO AND RF START, IF WINDOWS
* Plain numbers of seconds or sums of them, because the post scripts read these lines as well
.param t_rf=1.2e-6
.param t_window={t_rf + 8e-9}
.param t_chip_stop={t_window + 1e-9}
.param t_ifbw_stop={t_window + 2e-9}
.csparam t_rf={t_rf}
.csparam t_window={t_window}
.csparam t_chip_stop={t_chip_stop}
.csparam t_ifbw_stop={t_ifbw_stop}

* CODE SET BY OPERATING POINTS
* The LO and RF start just after the operating point. The LO at the RF port follows Q1's mean
* current, which is within 2 % of its final value 3 ns after the LO start.
.param t_fixed_rf=20e-12
.param t_isolation={t_fixed_rf + 3e-9}
.param t_isolation_stop={t_isolation + 1e-9}
.csparam t_fixed_rf={t_fixed_rf}
.csparam t_isolation={t_isolation}
.csparam t_isolation_stop={t_isolation_stop}

* IF WINDOW AT A CODE SET BY OPERATING POINTS
* The same 8 ns from the LO start as in the chip bench
.param t_fixed_window={t_fixed_rf + 8e-9}
.param t_fixed_stop={t_fixed_window + 1e-9}
.csparam t_fixed_window={t_fixed_window}
.csparam t_fixed_stop={t_fixed_stop}
