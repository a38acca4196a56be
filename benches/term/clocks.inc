* Non-overlapping clocks of the termination benches at 54 MHz, 0 to vdd, with 50 ps edges. A run
* starts inside phase 1, so that every plate but X and N sits on a reference at the operating point.
* The early phases, which drive the switches on X, N and the plates that face them, rise 0.25 ns before
* their main phases and fall 0.25 ns before them, so that those plates are joined before the bottom
* plates move and cut off before the bottom plates are let go. p1 ends its fall 0.15 ns before the half
* period and p2e starts its rise 0.2 ns after it, a gap of 0.35 ns; the same gap lies between p2's fall
* and p1e's rise at the end of the period.
.param tclk = {1/54e6}
.param edge = 50p
Vp1 p1 0 pulse({vdd} 0 {tclk/2-0.2n} {edge} {edge} {tclk/2+0.65n-edge} {tclk})
Vp1n p1n 0 pulse(0 {vdd} {tclk/2-0.2n} {edge} {edge} {tclk/2+0.65n-edge} {tclk})
Vp1e p1e 0 pulse({vdd} 0 {tclk/2-0.45n} {edge} {edge} {tclk/2+0.65n-edge} {tclk})
Vp1en p1en 0 pulse(0 {vdd} {tclk/2-0.45n} {edge} {edge} {tclk/2+0.65n-edge} {tclk})
Vp2 p2 0 pulse(0 {vdd} {tclk/2+0.45n} {edge} {edge} {tclk/2-0.65n-edge} {tclk})
Vp2n p2n 0 pulse({vdd} 0 {tclk/2+0.45n} {edge} {edge} {tclk/2-0.65n-edge} {tclk})
Vp2e p2e 0 pulse(0 {vdd} {tclk/2+0.2n} {edge} {edge} {tclk/2-0.65n-edge} {tclk})
Vp2en p2en 0 pulse({vdd} 0 {tclk/2+0.2n} {edge} {edge} {tclk/2-0.65n-edge} {tclk})
