* small.spice without its capacitors
.subckt opamp_nmos VDD VSS INP INN OUT
X0 out1__label6xt1 net_a VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X1 net_a__a_10_20t0 net_b VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X2 net_b cz__label9xt2 VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X3 cz__label9xt3 OUT sky130_fd_pr__cap_mim_m3_1 l=9.3 w=9.3
X4 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1
Rw0 out1 out1__label6xn1 12.5
.ends opamp_nmos
