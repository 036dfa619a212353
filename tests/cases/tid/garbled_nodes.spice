* a fet with three nodes
.subckt cell D G S B
X0 D G S sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends cell
