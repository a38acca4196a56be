* goc_term, a hand-written flat extraction for the tests
.subckt goc_term vin voq out vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss
Xcaps_0 x vss cap_cmim w=3.6u l=3.6u
X1 c1n p1en vcmi vdd sg13_lv_pmos w=18u l=0.13u
X2 c1v p1 vcmo vss sg13_lv_nmos w=16u l=0.13u
X3 cqn p2en n vdd sg13_lv_pmos w=9u l=0.13u
X4 cqv p2 voq vss sg13_lv_nmos w=8u l=0.13u
X5 c3n p2en n vdd sg13_lv_pmos w=9u l=0.13u
X6 c3o p2 out vss sg13_lv_nmos w=8u l=0.13u
X7 c2n p1en x vdd sg13_lv_pmos w=4u l=0.13u
Xamp_q1 amp_c1 x amp_e1 vss npn13G2 Nx=1
C0 x vss 100f
C1 x amp_c1 30f
C2 c2n x 5f
C3 n vss 40f
C4 n
+ vcmi 2.5f
C5 c3n cqn 1.0f

.ends goc_term
