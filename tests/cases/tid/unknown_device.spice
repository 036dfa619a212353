* an instance of a device that neither the kit nor the netlist defines
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 D G S B made_up_device w=1 l=1
.ends cell
