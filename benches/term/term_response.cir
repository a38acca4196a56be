Response of goc_term to held tones, and its dc gain from two settled runs

.include $ROOT/benches/term/clocks.inc

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 1.0
Vcmo vcmo 0 0.6
Vamp vamp vcmi 0

* HELD INPUT
* Four tones of 25 mV about vcmo plus vdc, tracked in phase 1 and held from p1's fall through phase 2,
* so the cell sees one value per period. 1.0, 2.35, 4.2 and 6.105 MHz lie more than fs/64 apart.
.param vdc = 0
.param amplitude = 25m
Vtone1 tone1 vcmo sin({vdc} {amplitude} 1.0e6)
Vtone2 tone2 tone1 sin(0 {amplitude} 2.35e6)
Vtone3 tone3 tone2 sin(0 {amplitude} 4.2e6)
Vtone4 tone tone3 sin(0 {amplitude} 6.105e6)
Strack tone track p1 0 trackswitch
.model trackswitch sw vt={vdd/2} vh=0 ron=10 roff=1e12
Ctrack track 0 1p
Ebuffer vin 0 track 0 1

* CELL AND NEXT-STAGE LOAD
Cnext out 0 100f
xdut vin vcmo out vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss goc_term
* X and N float on capacitors; the run starts with them at vcmi. A dc run starts with out near vcmo and
* needs 45 periods to settle. Holding out at its dc level by .ic made the operating point fail at ss_cold
* with out at 0.8 V, and holding X away from vcmi left the amplifier's slow loops drifting by 0.1 mV a
* period.
.ic v(xdut.x)=1.0 v(xdut.n)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4
let period = 1/54e6
let step = period/100

* TONES, 36 periods discarded and 64 fitted
let stop = 100*period + 1n
tran $&step $&stop 0 $&step
wrdata tones.txt v(vin) v(out) i(vdd)

* DC POINT, vin at vcmo +0.1 V and -0.1 V with the tones off
alterparam amplitude = 0
alterparam vdc = 0.1
reset
let stop = 45*period + 1n
tran $&step $&stop 0 $&step
wrdata dc_plus.txt v(vin) v(out) i(vdd)
alterparam vdc = -0.1
reset
tran $&step $&stop 0 $&step
wrdata dc_minus.txt v(vin) v(out) i(vdd)
.endc
.end
