* one pfet, then two nfets
.subckt mixed A B C VDD VSS
X3 C A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X2 C B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
C1 A VSS 1.2e-15
.ends mixed
