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
