* both cells of the bench, with no fet in either
.subckt fet_n D G S B
C0 D G 1e-15
.ends fet_n
.subckt fet_p D G S B
C0 D G 1e-15
.ends fet_p
