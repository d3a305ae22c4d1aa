* LO AND RF START, IF WINDOWS
* Plain numbers in seconds, because the post scripts read these lines as well
.param t_rf=1.2e-6
.param t_window=1.208e-6
.param t_chip_stop=1.209e-6
.param t_ifbw_stop=1.210e-6
.csparam t_rf={t_rf}
.csparam t_window={t_window}
.csparam t_chip_stop={t_chip_stop}
.csparam t_ifbw_stop={t_ifbw_stop}
