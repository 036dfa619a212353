* Extracted nets of an op-amp for the budget comparison, in the form that signoff extract writes
.subckt opamp_nmos VDD VSS INP INN OUT
X0 out1__label6xt1 net_a VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X1 net_a__a_10_20t0 net_b VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X2 net_b cz__label9xt2 VSS sky130_fd_pr__res_high_po_0p35 l=12.46
X3 cz__label9xt3 OUT sky130_fd_pr__cap_mim_m3_1 l=9.3 w=9.3
X4 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1
Rw0 out1 out1__label6xn1 12.5
Cw0 out1__label6xn1 VSS 10e-15
Cw1 out1__label6xn2 OUT__label4xt1 2e-15
Cw2 net_a VSS 4e-15
Cw3 net_b__x OUT 2e-15
Cw4 cz VSS 6e-15
Cw5 cz__label9xn1 OUT 80e-15
Cw6 n1 VDD 40e-15
Cw7 INP INN 3e-15
Cw8 tail VSS 50e-15
Cw9 bias VSS 70e-15
Cw10 OUT VSS 140e-15
.ends opamp_nmos
