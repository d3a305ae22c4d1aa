* No parameters at all
VDD vdd 0 1.2
