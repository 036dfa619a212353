* an include would hide devices from the reader
.subckt cell D G S B
.include other.spice
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends cell
