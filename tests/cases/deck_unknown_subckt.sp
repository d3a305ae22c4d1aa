deck that names a subcircuit nobody defines
R1 a 0 1k
X1 a b absent_block
.control
op
.endc
.end
