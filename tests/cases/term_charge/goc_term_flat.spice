* hand-made extracted netlist of the charge bench's tests, with devices and no instance names
.subckt goc_term out vcmi vamp p1e p1en p2e p2en vdd vss
X0 c2n p1en x vdd sg13_lv_pmos w=4u l=0.13u
X1 c2n p1e c2n vdd sg13_lv_pmos w=2u l=0.13u
X2 x p1e x vdd sg13_lv_pmos w=2u l=0.13u
X3 n p2en c2n vdd sg13_lv_pmos w=27u l=0.13u
C0 c2n out 980f
.ends goc_term
