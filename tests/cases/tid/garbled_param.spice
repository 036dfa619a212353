* a stray word among the parameters
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 stray l=1
.ends cell
