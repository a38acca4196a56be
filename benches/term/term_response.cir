Response of goc_term to held tones, and its dc gain from two settled levels

.include $ROOT/benches/term/clocks.inc
* pg_amp's bias nodes, without which the operating point of the extracted cell failed at ss_cold
.include $ROOT/benches/term/nodeset_dut.inc

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 1.0
Vcmo vcmo 0 0.6
Vamp vamp vcmi 0

* HELD INPUT
* One run, so that the operating point is found once; one after a reset failed at ss_cold. Four tones of
* 25 mV about vcmo for 85 periods (1.0, 2.35, 4.2 and 6.105 MHz, more than fs/64 apart), then vcmo +0.1 V
* for 30 periods and vcmo -0.1 V for 30 periods, the dc point. The source is tracked in phase 1 and held
* from p1's fall through phase 2, so the cell sees one value per period.
* Each dc level opens with three periods beyond it by boost times its step from the level before, which
* puts the output on its level within them for the cell's pole of 0.7585 per period; a plain step needs
* about 30 periods. The tones end where their response crosses vcmo, so the first step starts at vcmo.
.param amplitude = 25m
.param dc_level = 0.1
.param boost = 0.774
Bsource source vcmo v = time < {85*tclk} ? {amplitude}*(sin(2*pi*1.0e6*time) + sin(2*pi*2.35e6*time)
+ + sin(2*pi*4.2e6*time) + sin(2*pi*6.105e6*time)) : (time < {88*tclk} ? {dc_level*(1+boost)}
+ : (time < {115*tclk} ? {dc_level} : (time < {118*tclk} ? {-dc_level*(1+2*boost)} : {-dc_level})))
Strack source track p1 0 trackswitch
.model trackswitch sw vt={vdd/2} vh=0 ron=10 roff=1e12
Ctrack track 0 1p
Ebuffer vin 0 track 0 1

* CELL AND NEXT-STAGE LOAD
Cnext out 0 100f
xdut vin vcmo out vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss goc_term
* X and N float on capacitors, and the run starts with them at vcmi. Holding out at vcmo as well made the
* operating point fail at ss_cold with C2 one unit short.
.ic v(xdut.x)=1.0 v(xdut.n)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4
let period = 1/54e6
let step = period/100
* 145 whole periods and a little more; $& gives the stop time only six digits
let stop = 145*period + 1n
tran $&step $&stop 0 $&step
wrdata response.txt v(vin) v(out) i(vdd)
.endc
.end
