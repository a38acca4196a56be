GOC termination switch table with a single-pole amplifier: continuous against phase-1-held input tone

* PARAMETERS
.param tclk = {1/54e6}
.param unit = 20f
.param gm = 1.6m
.param gain = 100
.param c2units = 49
.param ftone = 6.105e6
.param amplitude = 0.1

* REFERENCES AND CLOCKS
vcmi vcmi 0 1.0
vcmo vcmo 0 0.6
vp1 p1 0 pulse(0 1.2 0.1n 0.1n 0.1n {tclk/2-0.4n} {tclk})
vp2 p2 0 pulse(0 1.2 {tclk/2+0.1n} 0.1n 0.1n {tclk/2-0.4n} {tclk})
.model switch sw vt=0.6 vh=0 ron=10 roff=1e12

* CELL
.subckt goc_cell vin voq out vcmi vcmo p1 p2
* input branches
c1 c1a c1b {32*unit}
s1a c1a vcmo p1 0 switch
s1b c1a vin p2 0 switch
s1c c1b vcmi p1 0 switch
s1d c1b n p2 0 switch
cq cqa cqb {16*unit}
sqa cqa vcmo p1 0 switch
sqb cqa voq p2 0 switch
sqc cqb vcmi p1 0 switch
sqd cqb n p2 0 switch
* damping
c3 c3a c3b {16*unit}
s3a c3a vcmi p1 0 switch
s3b c3a n p2 0 switch
s3c c3b vcmo p1 0 switch
s3d c3b out p2 0 switch
* integrating and holding
c2 c2a out {c2units*unit}
s2a c2a x p1 0 switch
s2b c2a n p2 0 switch
ch x chb {49*unit}
sha chb vcmi p1 0 switch
shb chb n p2 0 switch
* bench-only transconductor, vamp tied to vcmi
gamp out vcmo x vcmi {gm}
ro out vcmo {gain/gm}
cload out 0 0.15p
.ends

* CONTINUOUS AND HELD INPUTS
vtone vin_cont vcmo sin(0 {amplitude} {ftone})
sth vin_cont track p1 0 switch
ctrack track 0 1p
ehold vin_held 0 track 0 1

* TWO COPIES OF THE CELL
xcont vin_cont vcmo out_cont vcmi vcmo p1 p2 goc_cell
xheld vin_held vcmo out_held vcmi vcmo p1 p2 goc_cell

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* 1.6 MS AT F_G, 400 STEPS A PERIOD, 100 PERIODS
tran 46.296296296296p 1.8518518518519u 0 46.296296296296p
wrdata lag_fg_gm1m6.txt v(vin_cont) v(vin_held) v(out_cont) v(out_held)

* SAME GAIN, GM 100 TIMES LARGER
alterparam gm = 160m
reset
tran 46.296296296296p 1.8518518518519u 0 46.296296296296p
wrdata lag_fg_gm160m.txt v(vin_cont) v(vin_held) v(out_cont) v(out_held)

* PHASE AT F_P
alterparam gm = 1.6m
alterparam ftone = 2.35e6
reset
tran 46.296296296296p 1.8518518518519u 0 46.296296296296p
wrdata lag_fp_gm1m6.txt v(vin_cont) v(vin_held) v(out_cont) v(out_held)

* C2 ONE UNIT SHORT AT F_G
alterparam ftone = 6.105e6
alterparam c2units = 48
reset
tran 46.296296296296p 1.8518518518519u 0 46.296296296296p
wrdata lag_fg_gm1m6_c2short.txt v(vin_cont) v(vin_held) v(out_cont) v(out_held)

* C2 ONE UNIT LONG AT F_G
alterparam c2units = 50
reset
tran 46.296296296296p 1.8518518518519u 0 46.296296296296p
wrdata lag_fg_gm1m6_c2long.txt v(vin_cont) v(vin_held) v(out_cont) v(out_held)
.endc
.end
