* passives only
.subckt passives P M B
X0 P M B sky130_fd_pr__res_high_po_0p35 l=19.135
C0 P M 1e-15
.ends passives
