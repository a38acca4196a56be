* hand-written extraction of the two-capacitor array: the own wiring of a is 0.5 fF and of b 0.4899 fF per unit, 0.0101 fF apart
.subckt cap_array_u3p6_ax1_bx2 a_top a_bot b_top b_bot sub
X0 sub sub cap_cmim l=3.6u w=3.6u
X1 sub sub cap_cmim l=3.6u w=3.6u
X2 sub sub cap_cmim l=3.6u w=3.6u
X3 b_top b_bot cap_cmim l=3.6u w=3.6u
X4 a_top a_bot cap_cmim l=3.6u w=3.6u
X5 b_top b_bot cap_cmim l=3.6u w=3.6u
X6 sub sub cap_cmim l=3.6u w=3.6u
X7 sub sub cap_cmim l=3.6u w=3.6u
X8 sub sub cap_cmim l=3.6u w=3.6u
Cw0 a_bot a_top 5.0e-16
Cw1 b_top b_bot 9.798e-16
Cw2 a_top sub 1.0e-15
Cw3 b_top sub 1.0e-15
.ends cap_array_u3p6_ax1_bx2
