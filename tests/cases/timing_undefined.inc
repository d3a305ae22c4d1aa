* A window given from a start that is defined after it
.param t_window={t_rf + 8e-9}
.param t_rf=1.2e-6
