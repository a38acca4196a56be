Output offset of goc_term at zero input

.include $ROOT/benches/term/clocks.inc
* pg_amp's bias nodes, without which the operating point of the extracted cell failed at ss_cold
.include $ROOT/benches/term/nodeset_dut.inc

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 1.0
Vcmo vcmo 0 0.6
Vamp vamp vcmi 0

* CELL AND NEXT-STAGE LOAD
Cnext out 0 100f
xdut vcmo vcmo out vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss goc_term
* X and N float on capacitors; the run starts with them and out at their references
.ic v(xdut.x)=1.0 v(xdut.n)=1.0 v(out)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4
let period = 1/54e6
let step = period/50
let stop = 32*period + 1n
tran $&step $&stop 0 $&step
wrdata offset.txt v(out)
.endc
.end
