* meshed.spice without its .subckt and .ends lines
X0 OUT__label1xt2 IN VSS__label0xt7 VSS__label0xn3 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 OUT__label1xt3 IN VDD__label4xn1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
Rw0 VSS VSS__label0xn3 12.5
Rw1 VSS__label0xn3 VSS__label0xt7 3e+14
Rw2 VDD VDD__label4xn1 0.5
Rw3 OUT__label1xt2 OUT__label1xt3 4.25
Rw4 OUT OUT__label1xt2 1.5
Cw0 OUT__label1xt2 VSS__label0xn3 2e-15
Cw1 OUT__label1xt3 VDD__label4xn1 1e-15
Cw2 VSS__label0xn3 VSS__label0xt7 5e-16
Cw3 IN OUT 3e-16
