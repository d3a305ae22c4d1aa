.subckt vmix_core xcmp_x1 xcmp_tail
Cw0 xcmp_x1 xcmp_tail 1f
