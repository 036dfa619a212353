* one subcircuit card that is a TAIL finger in both orders, through two instances
.subckt outer D G S
X0 D G S S sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends outer

.subckt cell VSS BIAS TAIL
Xleft TAIL BIAS VSS outer
Xright VSS BIAS TAIL outer
.ends cell
