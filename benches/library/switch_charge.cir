Charge left on a 200 fF hold capacitor when a switch opens, tt, 27 C

* MODELS
.lib cornerMOSlv.lib mos_tt
.temp 27
* Tolerances far under the defaults, because the step to be read is tens of microvolts on a 1 V node.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-20

* SWITCH UNDER TEST
* dut.spice holds the switch's netlist, a subcircuit dut with the ports a b clk clkn sub well around
* it, and the parameter level (the source's voltage).
.include dut.spice

* SUPPLY, SOURCE AND HOLD CAPACITOR
Vdd vdd 0 1.2
Vsource a 0 {level}
Chold b 0 200f
Xdut a b clk clkn 0 vdd dut

* CLOCKS
* clk high closes the switch; both edges of the opening start at 5 ns and take 50 ps.
Vclk clk 0 PWL(0 1.2 5n 1.2 5.05n 0)
Vclkn clkn 0 PWL(0 0 5n 0 5.05n 1.2)

.control
set num_threads=1
tran 2p 25n 0 2p
meas tran v_source find v(a) at=4.9n
meas tran v_closed find v(b) at=4.9n

* the step is read on v(b) - v(a), because meas keeps six digits of what it finds
let across = v(b) - v(a)
meas tran across_closed find across at=4.9n
meas tran across_open find across at=15n
meas tran across_late find across at=25n
let dv_open = across_open - across_closed
let dv_late = across_late - across_closed
echo "RESULT v_source $&v_source"
echo "RESULT v_closed $&v_closed"
echo "RESULT dv_open $&dv_open"
echo "RESULT dv_late $&dv_late"
.endc
.end
