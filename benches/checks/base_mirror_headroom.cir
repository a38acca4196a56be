Base-current mirror input: diode-connected sg13_lv_pmos at 60 nA, its drain capacitance at X, replica npn13G2

* MODELS, TEMPERATURE AND SUPPLY OF ONE CORNER
* corner.inc is a copy of base_mirror_headroom_ss_cold.inc or base_mirror_headroom_tt.inc
.include corner.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {supply}
vcmi vcmi 0 1.0

* DIODE-CONNECTED PMOS AT 60 NA, ONE PER SIZE
XMD1 g1 g1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMD2 g2 g2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMD3 g3 g3 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMD4 g4 g4 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMD5 g5 g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XMD6 g6 g6 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
ID1 g1 0 60n
ID2 g2 0 60n
ID3 g3 0 60n
ID4 g4 0 60n
ID5 g5 0 60n
ID6 g6 0 60n

* MIRROR OUTPUT AT X, 1:1, DRAIN HELD AT VCMI
XMX1 x1 g1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMX2 x2 g2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMX3 x3 g3 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMX4 x4 g4 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMX5 x5 g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XMX6 x6 g6 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
VX1 x1 vcmi dc 0 ac 1
VX2 x2 vcmi dc 0 ac 1
VX3 x3 vcmi dc 0 ac 1
VX4 x4 vcmi dc 0 ac 1
VX5 x5 vcmi dc 0 ac 1
VX6 x6 vcmi dc 0 ac 1

* REPLICA, TWO NX=1 INSTANCES, 85 UA TAIL, BASE AND COLLECTOR AT VCMI
VB rb vcmi 0
XQR1 vcmi rb re 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQR2 vcmi rb re 0 npn13G2 Nx=1 le=0.9u we=0.07u
ITAIL re 0 85u

.control
set num_threads=1
op
echo "RESULT vsg_mV w0.15/l0.13 w0.5/l0.5 w1/l1 w2/l0.5 w5/l0.5 w10/l0.13"
print 1000*(v(vdd)-v(g1)) 1000*(v(vdd)-v(g2)) 1000*(v(vdd)-v(g3)) 1000*(v(vdd)-v(g4)) 1000*(v(vdd)-v(g5)) 1000*(v(vdd)-v(g6))
echo "RESULT mirror output current at X, nA"
print 1e9*i(vx1) 1e9*i(vx2) 1e9*i(vx3) 1e9*i(vx4) 1e9*i(vx5) 1e9*i(vx6)
echo "RESULT replica vbe_mV base_current_nA, headroom left for vsg_mV = vdd - 150 - vbe"
print 1000*(v(rb)-v(re)) (-1e9*i(vb)) (1000*v(vdd)-150-1000*(v(rb)-v(re)))
ac lin 1 1meg 1meg
echo "RESULT capacitance at X from the mirror output device, fF"
print (-1e15*imag(i(vx1))/(2*pi*1e6)) (-1e15*imag(i(vx2))/(2*pi*1e6)) (-1e15*imag(i(vx3))/(2*pi*1e6)) (-1e15*imag(i(vx4))/(2*pi*1e6)) (-1e15*imag(i(vx5))/(2*pi*1e6)) (-1e15*imag(i(vx6))/(2*pi*1e6))
.endc
.end
