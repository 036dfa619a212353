* a model file whose only device is a resistor
.subckt sky130_fd_pr__res_generic_po a b
R1 a b 100
.ends sky130_fd_pr__res_generic_po
