* opamp_nmos from cells/opamp_nmos.spice at tail_units = 3 and stage_units = 12, written in the form of a Magic rc extraction (not one)
* M5, M8 and M7 are split into fingers of w=4 on net pieces joined by Rw resistors. Every second
* finger is listed source first, and four shorted dummies sit on VSS.
.subckt opamp_nmos VDD VSS INP INN OUT
XM1_1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_2 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_3 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_4 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_5 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_6 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_7 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_8 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_9 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_10 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_11 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_12 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_13 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM1_14 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_1 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_2 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_3 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_4 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_5 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_6 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_7 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_8 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_9 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_10 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_11 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_12 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_13 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM2_14 OUT1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=4 nf=1
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1
XM4_1 OUT1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1
XM4_2 OUT1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1
XM6_1 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_2 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_3 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_4 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_5 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_6 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_7 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM6_8 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XRZ1 OUT1 RZ_n1 VSS sky130_fd_pr__res_high_po_0p35 L=12.46
XRZ2 RZ_n1 RZ_n2 VSS sky130_fd_pr__res_high_po_0p35 L=12.46
XRZ3 RZ_n2 RZ_n3 VSS sky130_fd_pr__res_high_po_0p35 L=12.46
XRZ4 RZ_n3 CZ VSS sky130_fd_pr__res_high_po_0p35 L=12.46
XCC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC5 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC6 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC7 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC8 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XCC9 CZ OUT sky130_fd_pr__cap_mim_m3_1 L=9.3 W=9.3
XRR1 VDD RR_n1 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR2 RR_n1 RR_n2 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR3 RR_n2 RR_n3 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR4 RR_n3 RR_n4 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR5 RR_n4 RR_n5 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR6 RR_n5 RR_n6 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR7 RR_n6 RR_n7 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR8 RR_n7 RR_n8 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR9 RR_n8 RR_n9 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR10 RR_n9 RR_n10 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR11 RR_n10 RR_n11 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR12 RR_n11 RR_n12 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR13 RR_n12 RR_n13 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR14 RR_n13 RR_n14 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR15 RR_n14 RR_n15 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR16 RR_n15 RR_n16 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR17 RR_n16 RR_n17 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR18 RR_n17 RR_n18 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR19 RR_n18 RR_n19 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR20 RR_n19 RR_n20 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR21 RR_n20 RR_n21 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR22 RR_n21 RR_n22 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR23 RR_n22 RR_n23 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR24 RR_n23 RR_n24 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR25 RR_n24 RR_n25 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR26 RR_n25 RR_n26 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR27 RR_n26 RR_n27 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR28 RR_n27 RR_n28 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR29 RR_n28 RR_n29 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR30 RR_n29 RR_n30 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR31 RR_n30 RR_n31 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR32 RR_n31 RR_n32 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR33 RR_n32 RR_n33 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR34 RR_n33 RR_n34 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR35 RR_n34 RR_n35 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR36 RR_n35 RR_n36 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR37 RR_n36 RR_n37 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR38 RR_n37 RR_n38 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR39 RR_n38 RR_n39 VSS sky130_fd_pr__res_high_po_0p35 L=40.995
XRR40 RR_n39 BIAS VSS sky130_fd_pr__res_high_po_0p35 L=40.995
X0 TAIL__label5xt0 BIAS__label2xt0 VSS__label1xt0 VSS__label1xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X1 VSS__label1xt2 BIAS__label2xt1 TAIL__label5xt1 VSS__label1xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X2 TAIL__label5xt2 BIAS__label2xt2 VSS__label1xt4 VSS__label1xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X3 VSS__label1xt6 BIAS__label2xt3 TAIL__label5xt3 VSS__label1xt7 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X4 TAIL__label5xt4 BIAS__label2xt4 VSS__label1xt8 VSS__label1xt9 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X5 VSS__label1xt10 BIAS__label2xt5 TAIL__label5xt5 VSS__label1xt11 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X6 BIAS__label2xt6 BIAS__label2xt7 VSS__label1xt12 VSS__label1xt13 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X7 VSS__label1xt14 BIAS__label2xt8 BIAS__label2xt9 VSS__label1xt15 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X8 OUT__label3xt0 BIAS__label2xt10 VSS__label1xt16 VSS__label1xt17 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X9 VSS__label1xt18 BIAS__label2xt11 OUT__label3xt1 VSS__label1xt19 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X10 OUT__label3xt2 BIAS__label2xt12 VSS__label1xt20 VSS__label1xt21 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X11 VSS__label1xt22 BIAS__label2xt13 OUT__label3xt3 VSS__label1xt23 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X12 OUT__label3xt4 BIAS__label2xt14 VSS__label1xt24 VSS__label1xt25 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X13 VSS__label1xt26 BIAS__label2xt15 OUT__label3xt5 VSS__label1xt27 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X14 OUT__label3xt6 BIAS__label2xt16 VSS__label1xt28 VSS__label1xt29 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X15 VSS__label1xt30 BIAS__label2xt17 OUT__label3xt7 VSS__label1xt31 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X16 OUT__label3xt8 BIAS__label2xt18 VSS__label1xt32 VSS__label1xt33 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X17 VSS__label1xt34 BIAS__label2xt19 OUT__label3xt9 VSS__label1xt35 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X18 OUT__label3xt10 BIAS__label2xt20 VSS__label1xt36 VSS__label1xt37 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X19 VSS__label1xt38 BIAS__label2xt21 OUT__label3xt11 VSS__label1xt39 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X20 OUT__label3xt12 BIAS__label2xt22 VSS__label1xt40 VSS__label1xt41 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X21 VSS__label1xt42 BIAS__label2xt23 OUT__label3xt13 VSS__label1xt43 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X22 OUT__label3xt14 BIAS__label2xt24 VSS__label1xt44 VSS__label1xt45 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X23 VSS__label1xt46 BIAS__label2xt25 OUT__label3xt15 VSS__label1xt47 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X24 OUT__label3xt16 BIAS__label2xt26 VSS__label1xt48 VSS__label1xt49 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X25 VSS__label1xt50 BIAS__label2xt27 OUT__label3xt17 VSS__label1xt51 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X26 OUT__label3xt18 BIAS__label2xt28 VSS__label1xt52 VSS__label1xt53 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X27 VSS__label1xt54 BIAS__label2xt29 OUT__label3xt19 VSS__label1xt55 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X28 OUT__label3xt20 BIAS__label2xt30 VSS__label1xt56 VSS__label1xt57 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X29 VSS__label1xt58 BIAS__label2xt31 OUT__label3xt21 VSS__label1xt59 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X34 OUT__label3xt22 BIAS__label2xt32 VSS__label1xt72 VSS__label1xt73 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X35 VSS__label1xt74 BIAS__label2xt33 OUT__label3xt23 VSS__label1xt75 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4
X30 VSS__label1xt60 VSS__label1xt61 VSS__label1xt60 VSS__label1xt62 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=4 l=4
X31 VSS__label1xt63 VSS__label1xt64 VSS__label1xt63 VSS__label1xt65 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=4 l=4
X32 VSS__label1xt66 VSS__label1xt67 VSS__label1xt66 VSS__label1xt68 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=4 l=4
X33 VSS__label1xt69 VSS__label1xt70 VSS__label1xt69 VSS__label1xt71 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=4 l=4
Rw0 TAIL TAIL__label5xn0 5.5
Rw1 TAIL__label5xn0 TAIL__label5xt0 154.4
Rw2 BIAS BIAS__label2xn0 5.5
Rw3 BIAS__label2xn0 BIAS__label2xt0 158.8
Rw4 VSS VSS__label1xn0 5.5
Rw5 VSS__label1xn0 VSS__label1xt0 163.2
Rw6 VSS__label1xn0 VSS__label1xt1 167.6
Rw7 VSS__label1xn0 VSS__label1xt2 150
Rw8 BIAS__label2xn0 BIAS__label2xt1 154.4
Rw9 TAIL__label5xn0 TAIL__label5xt1 158.8
Rw10 VSS__label1xn0 VSS__label1xt3 163.2
Rw11 TAIL__label5xn0 TAIL__label5xt2 167.6
Rw12 BIAS__label2xn0 BIAS__label2xt2 150
Rw13 VSS__label1xn0 VSS__label1xt4 154.4
Rw14 VSS__label1xn0 VSS__label1xt5 158.8
Rw15 VSS__label1xn0 VSS__label1xt6 163.2
Rw16 BIAS__label2xn0 BIAS__label2xt3 167.6
Rw17 TAIL__label5xn0 TAIL__label5xt3 150
Rw18 VSS__label1xn0 VSS__label1xt7 154.4
Rw19 TAIL__label5xn0 TAIL__label5xt4 158.8
Rw20 BIAS__label2xn0 BIAS__label2xt4 163.2
Rw21 VSS VSS__label1xn1 7.7
Rw22 VSS__label1xn1 VSS__label1xt8 167.6
Rw23 VSS__label1xn1 VSS__label1xt9 150
Rw24 VSS__label1xn1 VSS__label1xt10 154.4
Rw25 BIAS__label2xn0 BIAS__label2xt5 158.8
Rw26 TAIL__label5xn0 TAIL__label5xt5 163.2
Rw27 VSS__label1xn1 VSS__label1xt11 167.6
Rw28 BIAS__label2xn0 BIAS__label2xt6 150
Rw29 BIAS__label2xn0 BIAS__label2xt7 154.4
Rw30 VSS__label1xn1 VSS__label1xt12 158.8
Rw31 VSS__label1xn1 VSS__label1xt13 163.2
Rw32 VSS__label1xn1 VSS__label1xt14 167.6
Rw33 BIAS BIAS__label2xn1 7.7
Rw34 BIAS__label2xn1 BIAS__label2xt8 150
Rw35 BIAS__label2xn1 BIAS__label2xt9 154.4
Rw36 VSS__label1xn1 VSS__label1xt15 158.8
Rw37 OUT OUT__label3xn0 5.5
Rw38 OUT__label3xn0 OUT__label3xt0 163.2
Rw39 BIAS__label2xn1 BIAS__label2xt10 167.6
Rw40 VSS VSS__label1xn2 9.9
Rw41 VSS__label1xn2 VSS__label1xt16 150
Rw42 VSS__label1xn2 VSS__label1xt17 154.4
Rw43 VSS__label1xn2 VSS__label1xt18 158.8
Rw44 BIAS__label2xn1 BIAS__label2xt11 163.2
Rw45 OUT__label3xn0 OUT__label3xt1 167.6
Rw46 VSS__label1xn2 VSS__label1xt19 150
Rw47 OUT__label3xn0 OUT__label3xt2 154.4
Rw48 BIAS__label2xn1 BIAS__label2xt12 158.8
Rw49 VSS__label1xn2 VSS__label1xt20 163.2
Rw50 VSS__label1xn2 VSS__label1xt21 167.6
Rw51 VSS__label1xn2 VSS__label1xt22 150
Rw52 BIAS__label2xn1 BIAS__label2xt13 154.4
Rw53 OUT__label3xn0 OUT__label3xt3 158.8
Rw54 VSS__label1xn2 VSS__label1xt23 163.2
Rw55 OUT__label3xn0 OUT__label3xt4 167.6
Rw56 BIAS__label2xn1 BIAS__label2xt14 150
Rw57 VSS VSS__label1xn3 12.1
Rw58 VSS__label1xn3 VSS__label1xt24 154.4
Rw59 VSS__label1xn3 VSS__label1xt25 158.8
Rw60 VSS__label1xn3 VSS__label1xt26 163.2
Rw61 BIAS__label2xn1 BIAS__label2xt15 167.6
Rw62 OUT__label3xn0 OUT__label3xt5 150
Rw63 VSS__label1xn3 VSS__label1xt27 154.4
Rw64 OUT__label3xn0 OUT__label3xt6 158.8
Rw65 BIAS BIAS__label2xn2 9.9
Rw66 BIAS__label2xn2 BIAS__label2xt16 163.2
Rw67 VSS__label1xn3 VSS__label1xt28 167.6
Rw68 VSS__label1xn3 VSS__label1xt29 150
Rw69 VSS__label1xn3 VSS__label1xt30 154.4
Rw70 BIAS__label2xn2 BIAS__label2xt17 158.8
Rw71 OUT__label3xn0 OUT__label3xt7 163.2
Rw72 VSS__label1xn3 VSS__label1xt31 167.6
Rw73 OUT OUT__label3xn1 7.7
Rw74 OUT__label3xn1 OUT__label3xt8 150
Rw75 BIAS__label2xn2 BIAS__label2xt18 154.4
Rw76 VSS VSS__label1xn4 14.3
Rw77 VSS__label1xn4 VSS__label1xt32 158.8
Rw78 VSS__label1xn4 VSS__label1xt33 163.2
Rw79 VSS__label1xn4 VSS__label1xt34 167.6
Rw80 BIAS__label2xn2 BIAS__label2xt19 150
Rw81 OUT__label3xn1 OUT__label3xt9 154.4
Rw82 VSS__label1xn4 VSS__label1xt35 158.8
Rw83 OUT__label3xn1 OUT__label3xt10 163.2
Rw84 BIAS__label2xn2 BIAS__label2xt20 167.6
Rw85 VSS__label1xn4 VSS__label1xt36 150
Rw86 VSS__label1xn4 VSS__label1xt37 154.4
Rw87 VSS__label1xn4 VSS__label1xt38 158.8
Rw88 BIAS__label2xn2 BIAS__label2xt21 163.2
Rw89 OUT__label3xn1 OUT__label3xt11 167.6
Rw90 VSS__label1xn4 VSS__label1xt39 150
Rw91 OUT__label3xn1 OUT__label3xt12 154.4
Rw92 BIAS__label2xn2 BIAS__label2xt22 158.8
Rw93 VSS VSS__label1xn5 16.5
Rw94 VSS__label1xn5 VSS__label1xt40 163.2
Rw95 VSS__label1xn5 VSS__label1xt41 167.6
Rw96 VSS__label1xn5 VSS__label1xt42 150
Rw97 BIAS__label2xn2 BIAS__label2xt23 154.4
Rw98 OUT__label3xn1 OUT__label3xt13 158.8
Rw99 VSS__label1xn5 VSS__label1xt43 163.2
Rw100 OUT__label3xn1 OUT__label3xt14 167.6
Rw101 BIAS BIAS__label2xn3 12.1
Rw102 BIAS__label2xn3 BIAS__label2xt24 150
Rw103 VSS__label1xn5 VSS__label1xt44 154.4
Rw104 VSS__label1xn5 VSS__label1xt45 158.8
Rw105 VSS__label1xn5 VSS__label1xt46 163.2
Rw106 BIAS__label2xn3 BIAS__label2xt25 167.6
Rw107 OUT__label3xn1 OUT__label3xt15 150
Rw108 VSS__label1xn5 VSS__label1xt47 154.4
Rw109 OUT OUT__label3xn2 9.9
Rw110 OUT__label3xn2 OUT__label3xt16 158.8
Rw111 BIAS__label2xn3 BIAS__label2xt26 163.2
Rw112 VSS VSS__label1xn6 18.7
Rw113 VSS__label1xn6 VSS__label1xt48 167.6
Rw114 VSS__label1xn6 VSS__label1xt49 150
Rw115 VSS__label1xn6 VSS__label1xt50 154.4
Rw116 BIAS__label2xn3 BIAS__label2xt27 158.8
Rw117 OUT__label3xn2 OUT__label3xt17 163.2
Rw118 VSS__label1xn6 VSS__label1xt51 167.6
Rw119 OUT__label3xn2 OUT__label3xt18 150
Rw120 BIAS__label2xn3 BIAS__label2xt28 154.4
Rw121 VSS__label1xn6 VSS__label1xt52 158.8
Rw122 VSS__label1xn6 VSS__label1xt53 163.2
Rw123 VSS__label1xn6 VSS__label1xt54 167.6
Rw124 BIAS__label2xn3 BIAS__label2xt29 150
Rw125 OUT__label3xn2 OUT__label3xt19 154.4
Rw126 VSS__label1xn6 VSS__label1xt55 158.8
Rw127 OUT__label3xn2 OUT__label3xt20 163.2
Rw128 BIAS__label2xn3 BIAS__label2xt30 167.6
Rw129 VSS VSS__label1xn7 20.9
Rw130 VSS__label1xn7 VSS__label1xt56 150
Rw131 VSS__label1xn7 VSS__label1xt57 154.4
Rw132 VSS__label1xn7 VSS__label1xt58 158.8
Rw133 BIAS__label2xn3 BIAS__label2xt31 163.2
Rw134 OUT__label3xn2 OUT__label3xt21 167.6
Rw135 VSS__label1xn7 VSS__label1xt59 150
Rw136 VSS__label1xn7 VSS__label1xt60 154.4
Rw137 VSS__label1xn7 VSS__label1xt61 158.8
Rw138 VSS__label1xn7 VSS__label1xt62 163.2
Rw139 VSS__label1xn7 VSS__label1xt63 167.6
Rw140 VSS VSS__label1xn8 23.1
Rw141 VSS__label1xn8 VSS__label1xt64 150
Rw142 VSS__label1xn8 VSS__label1xt65 154.4
Rw143 VSS__label1xn8 VSS__label1xt66 158.8
Rw144 VSS__label1xn8 VSS__label1xt67 163.2
Rw145 VSS__label1xn8 VSS__label1xt68 167.6
Rw146 VSS__label1xn8 VSS__label1xt69 150
Rw147 VSS__label1xn8 VSS__label1xt70 154.4
Rw148 VSS__label1xn8 VSS__label1xt71 158.8
Rw149 OUT__label3xn2 OUT__label3xt22 158.8
Rw150 OUT__label3xn2 OUT__label3xt23 163.2
Rw151 BIAS__label2xn3 BIAS__label2xt32 150
Rw152 BIAS__label2xn3 BIAS__label2xt33 154.4
Rw153 VSS__label1xn7 VSS__label1xt72 150
Rw154 VSS__label1xn7 VSS__label1xt73 154.4
Rw155 VSS__label1xn7 VSS__label1xt74 158.8
Rw156 VSS__label1xn7 VSS__label1xt75 163.2
.ends
