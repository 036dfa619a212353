* .ends names another subcircuit
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends other
