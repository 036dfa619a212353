* opamp_nmos with a fet card that has lost its bulk node
.subckt opamp_nmos VDD VSS INP INN OUT
XM5 TAIL BIAS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=24 nf=6
.ends opamp_nmos
