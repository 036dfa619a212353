* a net already has the name of the shifted gate
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R0 G G__tid_X0 1
.ends cell
