* A product, which the post scripts do not evaluate
.param t_rf=1.2e-6
.param t_window={t_rf * 2}
