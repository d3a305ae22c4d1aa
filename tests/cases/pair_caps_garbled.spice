.subckt vmix_core xcmp_x1 xcmp_tail
Cw0 xcmp_x1 xcmp_tail one-femto
.ends vmix_core
