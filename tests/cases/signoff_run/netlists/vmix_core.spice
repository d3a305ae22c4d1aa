* vmix_core, extracted
.subckt vmix_core rf
.ends
