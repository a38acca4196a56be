Behavioural GOC and conventional terminations: ideal switches and gain-A amplifiers, held input tones

* PARAMETERS
.param tclk = {1/54e6}
.param unit = 20f
.param gain = 100
.param c1_units = 32 c2_units = 49 c3_units = 16 cq_units = 16 ch_units = 49
.param k1_units = 32 k2_units = 50 k3_units = 15 kq_units = 16
.param cx = 0 cn = 0
.param k_top = 0 k_bottom = 0
.param vamp_shift = 0
.param vdc = 0 amplitude = 30m
.param f1 = 1.0e6 f2 = 2.35e6 f3 = 6.105e6

* REFERENCES AND CLOCKS
vcmi vcmi 0 1.0
vcmo vcmo 0 0.6
vamp vamp vcmi {vamp_shift}
vp1 p1 0 pulse(0 1.2 0.1n 0.1n 0.1n {tclk/2-0.4n} {tclk})
vp2 p2 0 pulse(0 1.2 {tclk/2+0.1n} 0.1n 0.1n {tclk/2-0.4n} {tclk})
.model switch sw vt=0.6 vh=0 ron=10 roff=1e12

* GOC CELL
.subckt goc_term vin voq out vcmi vcmo vamp p1 p2
* input branches
c1 c1a c1b {c1_units*unit}
s1a c1a vcmo p1 0 switch
s1b c1a vin p2 0 switch
s1c c1b vcmi p1 0 switch
s1d c1b n p2 0 switch
cq cqa cqb {cq_units*unit}
sqa cqa vcmo p1 0 switch
sqb cqa voq p2 0 switch
sqc cqb vcmi p1 0 switch
sqd cqb n p2 0 switch
* damping
c3 c3a c3b {c3_units*unit}
s3a c3a vcmi p1 0 switch
s3b c3a n p2 0 switch
s3c c3b vcmo p1 0 switch
s3d c3b out p2 0 switch
* integrating and holding
c2 c2a out {c2_units*unit}
s2a c2a x p1 0 switch
s2b c2a n p2 0 switch
ch x chb {ch_units*unit}
sha chb vcmi p1 0 switch
shb chb n p2 0 switch
* N reset
snr n vcmi p1 0 switch
* parasitics
cx x 0 {cx}
cn n 0 {cn}
* couplings of the array's plates
ckt c2a x {k_top}
ckb c3b chb {k_bottom}
* bench-only amplifier
eamp out vcmo vamp x {gain}
.ends

* CONVENTIONAL CELL
.subckt conv_term vin voq out vcmi vcmo vamp p1 p2
* input branches
c1 c1a c1b {k1_units*unit}
s1a c1a vcmo p1 0 switch
s1b c1a vin p2 0 switch
s1c c1b vcmi p1 0 switch
s1d c1b x p2 0 switch
cq cqa cqb {kq_units*unit}
sqa cqa vcmo p1 0 switch
sqb cqa voq p2 0 switch
sqc cqb vcmi p1 0 switch
sqd cqb x p2 0 switch
* damping
c3 c3a c3b {k3_units*unit}
s3a c3a vcmi p1 0 switch
s3b c3a x p2 0 switch
s3c c3b vcmo p1 0 switch
s3d c3b out p2 0 switch
* integrating
c2 x out {k2_units*unit}
* parasitic
cx x 0 {cx}
* bench-only amplifier
eamp out vcmo vamp x {gain}
.ends

* HELD INPUT
* three tones about vcmo plus vdc, tracked in phase 1 and held through phase 2
vtone1 tone1 vcmo sin({vdc} {amplitude} {f1})
vtone2 tone2 tone1 sin(0 {amplitude} {f2})
vtone3 vin_cont tone2 sin(0 {amplitude} {f3})
sth vin_cont track p1 0 switch
ctrack track 0 1p
ehold vin_held 0 track 0 1

* CELLS
xgoc vin_held vcmo out_goc vcmi vcmo vamp p1 p2 goc_term
xconv vin_held vcmo out_conv vcmi vcmo vamp p1 p2 conv_term

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let period = 1/54e6
let stop = 100*period
let step = period/400
set elements = ( @e.xgoc.eamp[gain] @c.xgoc.c1[capacitance] @c.xgoc.cq[capacitance] @c.xgoc.c3[capacitance]
+ @c.xgoc.c2[capacitance] @c.xgoc.ch[capacitance] @c.xgoc.cx[capacitance] @c.xgoc.cn[capacitance]
+ @e.xconv.eamp[gain] @c.xconv.c1[capacitance] @c.xconv.cq[capacitance] @c.xconv.c3[capacitance]
+ @c.xconv.c2[capacitance] @c.xconv.cx[capacitance] @vamp[dc] @c.xgoc.ckt[capacitance]
+ @c.xgoc.ckb[capacitance] )

* TONES AT THE TWO GAIN EXTREMES
alterparam gain = 92
reset
tran $&step $&stop 0 $&step
wrdata tones_a92.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > tones_a92.values
alterparam gain = 108
reset
tran $&step $&stop 0 $&step
wrdata tones_a108.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > tones_a108.values

* C2 ONE UNIT SHORT WITH PARASITICS AT X AND N
alterparam gain = 100
alterparam c2_units = 48
alterparam k2_units = 49
alterparam cx = 80f
alterparam cn = 40f
reset
tran $&step $&stop 0 $&step
wrdata tones_parasitic.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > tones_parasitic.values
alterparam c2_units = 49
alterparam k2_units = 50
alterparam cx = 0
alterparam cn = 0

* C2 TOP TO CH TOP AND C3 BOTTOM TO CH BOTTOM, AS EXTRACTED FROM THE ARRAY
alterparam k_top = 15.22f
alterparam k_bottom = 24.5f
reset
tran $&step $&stop 0 $&step
wrdata tones_coupled.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > tones_coupled.values
alterparam k_top = 0
alterparam k_bottom = 0

* DC POINT, VAMP AT VCMI AND 10 MV ABOVE
alterparam amplitude = 0
alterparam vdc = 50m
reset
tran $&step $&stop 0 $&step
wrdata dc_plus.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > dc_plus.values
alterparam vdc = -50m
reset
tran $&step $&stop 0 $&step
wrdata dc_minus.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > dc_minus.values
alterparam vamp_shift = 10m
alterparam vdc = 50m
reset
tran $&step $&stop 0 $&step
wrdata dc_plus_shifted.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > dc_plus_shifted.values
alterparam vdc = -50m
reset
tran $&step $&stop 0 $&step
wrdata dc_minus_shifted.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > dc_minus_shifted.values

* OFFSET, ZERO INPUT
alterparam vdc = 0
reset
tran $&step $&stop 0 $&step
wrdata offset_shifted.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > offset_shifted.values
alterparam vamp_shift = 0
reset
tran $&step $&stop 0 $&step
wrdata offset.txt v(vin_held) v(out_goc) v(out_conv)
print $elements > offset.values
.endc
.end
