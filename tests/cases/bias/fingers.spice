* fingers on TAIL, BIAS and VSS among fets that must not match
.subckt inner G S
X0 TAIL__label0xt0 G S S sky130_fd_pr__nfet_01v8_lvt w=4 l=4
Rw0 TAIL TAIL__label0xt0 12.5
.ends inner

.subckt outer D G S
X0 S G D S sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends outer

.subckt cell VDD VSS BIAS OUT
X0 TAIL__label1xt0 BIAS__label2xt0 VSS__label3xt0 VSS__label3xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=4 l=4
X1 VSS__label3xt2 BIAS__label2xt1 TAIL__label1xt1 VSS__label3xt3 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X2 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X3 VSS__label3xt4 VSS__label3xt5 VSS__label3xt4 VSS__label3xt6 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X4 TAIL__label1xt2 BIAS__label2xt2 VSS__label3xt7 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
X5 OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X6 TAIL__label1xt3 VSS__label3xt8 VSS__label3xt9 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X7 TAIL_1 BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
Xnest BIAS VSS inner
Xrow TAIL__label1xt4 BIAS VSS outer
Rw0 TAIL TAIL__label1xt0 5.5
Rw1 TAIL TAIL__label1xt1 5.5
Rw2 TAIL TAIL__label1xt2 5.5
Rw3 TAIL TAIL__label1xt3 5.5
Rw4 TAIL TAIL__label1xt4 5.5
Rw5 BIAS BIAS__label2xt0 7.5
Rw6 BIAS BIAS__label2xt1 7.5
Rw7 BIAS BIAS__label2xt2 7.5
Rw8 VSS VSS__label3xt0 3.5
.ends cell
