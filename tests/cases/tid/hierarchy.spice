* two instances of one inverter half, with an inner gate net
.subckt half IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 OUT mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
R0 IN mid 10
.ends half
.subckt top A Y VDD VSS
Xleft A M VDD VSS half
Xright M Y VDD VSS half
.ends top
