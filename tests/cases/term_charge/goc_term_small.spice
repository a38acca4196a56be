* hand-made netlist of the charge bench's tests
.subckt switch_pair_p_w4_l0p13 a b clk clkn well
XM0 a clk a well sg13_lv_pmos w=2u l=0.13u ng=1
XM1 b clkn a well sg13_lv_pmos w=4u l=0.13u ng=1
XM2 b clk b well sg13_lv_pmos w=2u l=0.13u ng=1
.ends switch_pair_p_w4_l0p13
.subckt goc_term out vcmi vamp p1e p1en p2e p2en vdd vss
Xcaps c2n out x chn vss cap_pair
Xamp vamp x out vcmo vcmi vdd vss pg_amp
Xs2x c2n x p1e p1en vdd switch_pair_p_w4_l0p13
Xs2n c2n n p2e p2en vdd
+ switch_pair_p_w4_l0p13
Xshn chn n p2e p2en vdd switch_pair_p_w4_l0p13
Xsnr n vcmi p1e p1en vdd switch_pair_p_w4_l0p13
Rleak n vcmi 1e12
.ends goc_term
.subckt pg_amp inp inn out vcmo vcmi vdd vss
Rin inp inn 1meg
.ends pg_amp
