* two subcircuits that instantiate each other
.subckt first D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 D G S B second
.ends first
.subckt second D G S B
X0 D G S B first
.ends second
