* A netlist without the csa_core cell.
.subckt csa_core_bias a b
R1 a b 1k
.ends
.subckt shaper in out
R1 in out 10k
.ends
