Output shift of goc_term and conv_term for one amplifier offset, applied on vamp

.include $ROOT/benches/term/clocks.inc
* pg_amp's bias nodes, without which the operating point of the extracted cells failed at ss_cold
.include $ROOT/benches/term/nodeset_ratio.inc

* SUPPLY AND REFERENCES
* vamp sits on vcmi for 30 periods and steps 10 mV up a quarter period into the 31st, in phase 1. The run
* holds 80 periods after the step, since the extracted GOC cell rings by 0.06 mV over some thirty periods
* after it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 1.0
Vcmo vcmo 0 0.6
Vamp vamp vcmi pwl(0 0 {30.25*tclk} 0 {30.25*tclk+edge} 10m)

* CELLS AT ZERO INPUT, EACH WITH THE NEXT-STAGE LOAD
Cnext_goc out_goc 0 100f
Cnext_conv out_conv 0 100f
xgoc vcmo vcmo out_goc vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss goc_term
xconv vcmo vcmo out_conv vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss conv_term
.ic v(xgoc.x)=1.0 v(xgoc.n)=1.0 v(out_goc)=0.6 v(xconv.x)=1.0 v(out_conv)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* The GOC cell's output moves by about 0.4 mV, so the tolerance is ten times tighter than elsewhere.
option method=gear reltol=1e-5
let period = 1/54e6
let step = period/50
let stop = 110*period + 1n
tran $&step $&stop 0 $&step
wrdata ratio.txt v(out_goc) v(out_conv) v(vamp) v(vcmi)
.endc
.end
