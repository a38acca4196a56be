* the clean case with one value that is no number
.subckt cap_array_u3p6_ax1_bx2 a_top a_bot b_top b_bot sub
X0 sub sub cap_cmim l=3.6u w=3.6u
X1 sub sub cap_cmim l=3.6u w=3.6u
X2 sub sub cap_cmim l=3.6u w=3.6u
X3 b_top b_bot cap_cmim l=3.6u w=3.6u
X4 a_top a_bot cap_cmim l=3.6u w=3.6u
X5 b_top b_bot cap_cmim l=3.6u w=3.6u
X6 sub sub cap_cmim l=3.6u w=3.6u
X7 sub sub cap_cmim l=3.6u w=3.6u
X8 sub sub cap_cmim
+ l=3.6u w=3.6u
Cw0 a_bot a_top 5.0e-16
Cw1 a_bot b_bot 2.0e-15
Cw2 a_top b_top 1.5f
Cw3 a_top sub 2.5e-15
Cw4 b_top sub 1.0e-15
Cw5 b_bot sub 4.0e-1x5
Cw6 b_top a_bot 0.25f
Cw7 sub a_top 0.5e-15
.ends cap_array_u3p6_ax1_bx2
