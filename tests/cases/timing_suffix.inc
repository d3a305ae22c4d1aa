* A time written with a SPICE suffix, which the post scripts refuse
.param t_rf=1.2u
.param t_window=1.208e-6
