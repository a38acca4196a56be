Precise-gain amplifier pg_amp
=============================

pg_amp is the termination's amplifier: a folded cascode of one stage with an npn13G2 input pair,
a nominal dc gain of 100 and CMOS bias, built only from library cells. Its ports are inp (the +
input, vamp in the cell), inn (the - input, X in the cell), out, vcmo, vcmi, vdd and vss. The
design lives in ``cistermcells/blocks/pg_amp.py``, which lists every cell, its sizes and its nets;
``cistermcells/blocks/block.py`` places the cells on two shelves and routes them.

Circuit
-------

The signal path is the plan's.

- The input pair is ``hbt_pair_u2_r2_d1``: two npn13G2 instances a side, 144 uA a side at tt, with
  its two-instance replica in the same row. R_E is two rppd halves of about 143 ohm between the
  emitters (rea, reb), so that its centre em carries the emitters' common mode and no dc current.
- Each fold source carries 316 uA at tt, 2.2 times its side's tail current (R6). The fold sources
  and the PMOS cascodes are one cascoded mirror; a resistor in its reference (rfc) sets the fold
  sources' Vsd to about 0.2 V. The cascodes are 10.5 um wide against the sources' 14 um, so they
  work at 1.33 times the sources' current density.
- An lv NMOS cascode mirror turns the fold single-ended. Its cascodes are 0.5 um long. Their gate
  gcn comes from a diode of the same length at the cascodes' current density above a resistor
  (cbias, rbn), which gives the lower devices 0.20 V of Vds at tt, 0.15 V at ss_cold and 0.27 V at
  ff_hot. gcn and the PMOS cascode gate pc each carry a MOS decoupling capacitor
  (cdec, pdec). Without them the output's swing reaches those gates through the cascodes' Cgs, and
  their slow recovery added 2 to 5 ns of settling at ff_hot.
- R_L is a string of 8 rppd segments of about 7.0 kohm from out to vcmo (rl).

The bias comes from one current.

- A PTAT core, npn13G2 2:48 (``hbt_pair_u2_x24_d1_rows5``, five rows of ten instances with the
  two of the small side placed point-symmetrically about the centre) with R_B of about 8.2 kohm, sets about
  10 uA at tt through a self-biased PMOS mirror (pbias). A start-up resistor and two NMOS devices
  pull the mirror's gate pb down while the core is off. Every current of the amplifier is a
  copy of this one, so gm of the pair is a resistor ratio.
- The split tail is one NMOS mirror (tail) with outputs for side a, side b, the replica and the
  fold reference. Its outputs sit at the emitters, about 0.17 V at ss_cold, so its reference must
  work at the same Vds (R7). A PMOS-input error amplifier (tamp, tload) drives the tail gate so
  that the reference's drain d equals em. A resistor rd from d to em keeps the loop's second pole
  high, and a third input device on pb pulls the tail gate up while the emitters float, which is
  a state the loop could otherwise hold.
- The base-current cancellation follows case S1. The replica runs at the pair's current with its
  emitter on its own tail output. The input device of a PMOS mirror (bmirror) supplies its base
  current; it is never diode-connected, and the mirror has no diode at all. Its x and vamp copies
  return the same current into inn and inp.
- A loop holds the replica's base br at vcmi. Its npn13G2 pair (bpair) compares br with vcmi and
  works into an active load (bload), so the pair stays balanced whatever base current the mirror
  must carry. At the worst crossing (ff with hbt wcs, 1.14 V, 125 C) br sits 0.09 mV from inn
  (``python -m cistermcells.design.cancellation``). The load's output and
  the reference side's collector meet on the mirror's gate gb. The loop has two integrating nodes
  (gb and br), so a series zero of about 20 kohm (rz) and a PMOS capacitor to vdd (bcap) sit on
  gb. The capacitor is a PMOS with its channel at vdd, because an NMOS capacitor from gb's level
  to vss leaked 0.26 uA through its gate in a design run at ff with hbt wcs, 125 C and 1.26 V.
- After a kick of 5 fC into gb the loop comes to rest at ff devices with bcs passives and HBTs at
  -40 C. Over the last 40 us of a 100 us run br swings by 7.9 nV at 1.14 V and by 9.3 nV at 1.26 V,
  against the 1 mV of amp_base_loop_cold (bench amp_base_loop, with X held by a source and 2.1 pF
  on out, ``signoff sim signoff/goc_term.toml amp_base_loop --corner ff_hot`` on the extraction of
  the amplifier of 5b1b84c, and the same in the CI run of 73c3982). The kick moves gb by 3.86 mV, of which 100 nA across rz gives 1.98 mV.
- The loop's tail is 1/12 of a PTAT unit, about 0.4 uA at tt. Its sense side draws its base current
  from br, which the copies then also return into X, so that share is kept under 0.5 % of the
  replica's base current (``tests/test_pg_amp.py``).

Every device of every cell is in this table, generated from the design by ``make doc-amp``:

.. include:: generated/pg_amp_devices.rst

Loop bandwidth
--------------

pg_amp is sized in the termination's own phase-2 network. There Ch and C_X divide the feedback
from out to X (about 0.38 with the wiring on X and N) and out carries about 1.4 pF, so the loop's
unity-gain frequency is the effective transconductance 1/(R_E/2 + r_e + 1/gm) times the feedback
factor over that load. Settling to 0.1 % of a 95 mV step within 8 ns of p2's rise, from the kick of
about 60 % of the step that C3's bottom plate gives out at that edge, asks for a closed-loop time
constant of about 1.2 ns. The pair therefore runs at 146 uA a side, with R_E/2 of 143 ohm and R_L
of about 56 kohm, which keeps the gain at 100.

The fold's mirror path holds three poles between 400 and 800 MHz (the fold node, ta and the output
cascodes' sources), each set mostly by cascode gate capacitance. The fold cascodes are therefore
narrower than the fold sources, and the output cascodes are 0.5 um long with a bias diode of the
same length, which keeps the lower devices' Vds over corners. These poles set the phase margin in
amp_loop's network, which has no wiring and a larger feedback factor than the cell and so a higher
unity-gain frequency (232, 213 and 247 MHz at tt, ss_cold and ff_hot).

In the cell phase 2 settles in 7.04 ns at tt and 5.05 ns at ff_hot (term_settle, worse edge, signoff
sim of commit 5b1b84c). At ss_cold it takes 12.15 ns, while the amplifier settles in 5.0 ns in
amp_settle's network there. On goc_term's schematic at ss_cold the same bench reads 10.18 ns with
the cell's CMOS output-domain switches and 4.12 ns with those six switches replaced by ideal 100 ohm
switches, so at ss_cold the output-domain switches set the settling (``doc/goc_term.rst``).

Layout
------

The 26 cells stand on two shelves either side of a routing channel, several of them stacked in one
place (the tail over the fold mirror, the pair under rl and tload, and others; ``SHELVES`` in
``cistermcells/blocks/pg_amp.py``). Each port of a cell drops on Metal4 from its pin to one Metal5
track of its net in the channel, and every port of the block also leaves at the top of its box on a
Metal4 exit, where the terminations reach it. X leaves at the left end of its track, near the
capacitor array that stands left of pg_amp in the terminations. The block's GDS keeps every library
cell as a child cell, so the ring and dummy check reads them in place.

The block as now drawn is 418.84 x 150.65 um (63,098 um2, signoff run of commit 5b1b84c). Its
PTAT core is 90.9 x 63.2 um, bcap is 2 + 2 units of 20/5 um (Decoupling devices) and R_L is 8
segments of 26.9 um. The table and the
paragraphs below record the block at 7cb15c8, before it was stacked.

=====================  =============================  ===============================
item                   figure                         run
=====================  =============================  ===============================
size                   614.06 x 100.55 um             ``make views`` at 7cb15c8
area                   61 744 um2                     signoff run at 7cb15c8
cells' boxes           21 902 um2                     ``make views`` at 7cb15c8
device calls           342                            extracted netlist at 7cb15c8
wiring of inn (X)      20.0 fF                        extracted netlist at 7cb15c8
wiring of inp          14.8 fF                        extracted netlist at 7cb15c8
wiring of out          66.5 fF                        extracted netlist at 7cb15c8
=====================  =============================  ===============================

The cells' boxes are below, read from the block's GDS at 7cb15c8. The last column gives the box
of the cells that changed, as they were at 597e5b7, where the 26 boxes added up to 24 627 um2
and the block was 627.42 x 70.62 um (44 308 um2, 348 device calls, 18.7 fF on inn, 15.4 fF on inp
and 65.1 fF on out).

========  =======================================================  ===============  ======  ==================
instance  cell                                                     box (um)         um2     before (um)
========  =======================================================  ===============  ======  ==================
ptat      hbt_pair_u1_x24_d1_rows5                                 55.90 x 59.55    3329    191.10 x 16.71
rb        resistor_string_series4_w1_l7p66_d1                      14.60 x 12.08    176
pbias     mos_mirror_p_q2_b2_tail4_bias1_ota1_casc4_w8_l4_ic_d1    93.50 x 18.72    1750
rsu       resistor_string_series20_w0p5_l19_d1                     35.60 x 23.42    834
startup   mos_mirror_n_sense1_start1_w2_l1_ic_sg_d1                12.92 x 9.90     128
pair      hbt_pair_u2_r2_d1                                        58.10 x 20.31    1180
rea       resistor_string_series1_w4_l3p58_d1                      17.60 x 8.00     141
reb       resistor_string_series1_w4_l3p58_d1                      17.60 x 8.00     141
tail      mos_mirror_n_ref2_outa8_outb8_outr8_fold4_w20_l2_cc_d1   119.96 x 29.50   3539
rd        resistor_string_series2_w1_l19p08_d1                     10.60 x 23.50    249
tamp      mos_mirror_p_p2_m2_start1_w4_l2_cc_sg_d1                 28.38 x 13.92    395
tload     mos_mirror_n_diode1_out1_w5_l1_ic_d1                     12.92 x 12.10    156
fold      mos_mirror_p_ref5_outa22_outb22_w8_l0p5_cc_cw8_cl0p5_d1  113.80 x 28.42   3234
rfc       resistor_string_series2_w1_l10_d1                        10.60 x 14.42    153
pdec      mos_mirror_p_cap1_capb1_w20_l5_ic_d1                     29.34 x 27.52    807     69.42 x 27.52
omirror   mos_mirror_n_ref4_out4_w4_l0p5_cc_cw15_cl1_d1            29.00 x 29.40    853
cbias     mos_mirror_n_casc1_cascb1_w16p5_l2_ic_d1                 16.92 x 23.60    399
rbn       resistor_string_series2_w1_l24_d1                        10.60 x 28.42    301
cdec      mos_mirror_n_cap1_capb1_w20_l5_ic_d1                     28.92 x 27.10    784     69.00 x 27.10
rl        resistor_string_series16_w1_l19p42_d1                    38.60 x 23.84    920     38.60 x 24.07
bmirror   mos_mirror_p_input1_x1_vamp1_w4_l2_ic_d1                 21.02 x 12.32    259
bload     mos_mirror_p_diode1_out1_w4_l2_ic_d1                     17.34 x 11.52    200
rz        resistor_string_series2_w0p5_l19_d1                      8.60 x 23.42     201
bcap      mos_mirror_p_cap1_capb1_w10_l5_ic_d1                     29.34 x 17.52    514     42.70 x 27.52
bbias     mos_mirror_n_ref12_ota1_w2_l2_cc_d1                      57.40 x 9.10     522
bpair     hbt_pair_u2_r0_d1                                        44.10 x 16.71    737
========  =======================================================  ===============  ======  ==================

The folded PTAT core is 59.55 um high, twice the height of the next tallest cells, and the
composer puts the shelves' cells side by side, so its shelf and the block grew by 29.9 um while
the block became 13.4 um narrower. The cells are meant to be stacked in one place of a shelf once
the composer can do so: the tail (119.96 x 29.5 um) over the fold mirror (113.8 x 28.42 um) makes
a place 57.9 um high plus the gap between them, pdec over cdec one of 29.3 x 54.6 um, and bcap
(29.34 x 17.52 um) under omirror (29.0 x 29.4 um) one of 29.3 x 46.9 um.
The wiring of inn grew by 1.3 fF with the new placement of the shelves' cells.

The wiring figures are sums of the extracted capacitors on each net, and the device calls are the
subcircuit calls of the extracted netlist. The cancellation loop's zero and capacitor stand on the
lower shelf beside the base-current mirror, which made the block 43 um wider than before the loop
was redrawn (40 925 um2 at faf2435). The cell's drc, lvs, pex and lef checks pass in signoff, and the ring
and dummy check and the kit's antenna deck pass in ``make check``.

Decoupling devices
------------------

pdec and cdec hold the cascode gates pc and gcn, and bcap with rz gives the cancellation loop its
zero. Each is a MosMirror whose gates are the node and whose other terminals sit on a supply. They
were 4 + 4 units of 20/5 um (pdec, cdec, 800 um2 of gate each) and 2 + 2 units of 20/5 um (bcap,
400 um2). They are now 1 + 1 units of 20/5 um for pdec and cdec (200 um2), and bcap is back at its
2 + 2 units of 20/5 um, which takes the three cells from 4 955 to 2 766 um2.

bcap was 1 + 1 units of 10/5 um for a while, as the table below chose. In goc_term's dc steps on the
extracted cell the cancellation loop then rang at about 1 mV over some twenty periods, and the level
of term_response missed its settle test (574 uV between two groups of 8 reads, against 150 uV, at tt
on commit f61ca5b). Runs of 90 periods with only the two dc levels, at tt on goc_term extracted with
each bcap (scratch runs of ngspice on decks copied from term_response), left 527 uV between the last
two groups of 8 reads at 10/5 um, 41 uV at 1 + 1 units of 20/5 um and 84 uV at 2 + 2 units of 20/5 um,
with the 1 + 1 units still swinging by 0.1 mV and the 2 + 2 units approaching without a swing. bcap
stands alone in its place on the top shelf, which is shorter than the bottom one, so the larger device
leaves pg_amp's box as it was (308.88 x 135.27 um).

Smaller devices slowed the settling in every run below, most at the two crossings held in CI. The
sizes were chosen from the runs below, each of the benches amp_settle and amp_loop on the extracted
netlist (``signoff sim signoff/goc_term.toml amp_settle amp_loop --corner tt,ss_cold,ff_hot
--samples 0 -j 3``). With the corners given, that command also runs the rows held at ss_cold's
devices at 125 C and at ff_hot's devices at 1.14 V. Every row after the first ran on the working
tree of caebe25 with the PTAT core folded and only the sizes in the table changed in
``cistermcells/blocks/pg_amp.py``. The first row is a run of 597e5b7 with the same corners and all
five benches. The gate areas are in um2, the settling times in ns and the phase margin (at ff_hot,
the worst corner) in degrees. R_L was shortened after these runs (Figures below), which moved the
settling by under 0.01 ns.

====  ====  ====  ====  ========  ========  ========  ========  ========  ======  ============
pdec  cdec  bcap  PTAT  tt        ss_cold   ff_hot    ss_cold,  ff_hot,   phase   result
                                                      125 C     1.14 V    margin
====  ====  ====  ====  ========  ========  ========  ========  ========  ======  ============
800   800   400   row   4.84      5.62      7.14      7.42      7.41      63.9    before
800   800   400   5x5   4.88      5.67      7.20      7.46      7.46      64.4    met
200   200   400   5x5   4.80      5.52      7.33      7.72      7.58      64.8    met
200   200   200   5x5   4.80      5.51      7.36      7.76      7.69      65.0    met
200   200   100   5x5   4.80      5.51      7.36      7.76      7.77      65.0    chosen
200   100   100   5x5   4.81      5.52      7.43      7.99      7.84      65.1    met by 13 ps
100   200   100   5x5   4.74      5.41      7.36      9.15      8.05      65.1    missed
100   100   200   5x5   4.75      5.42      7.43      9.00      8.03      65.3    missed
====  ====  ====  ====  ========  ========  ========  ========  ========  ======  ============

pdec can't go below 200 um2, because at 100 um2 the settling at ss_cold's devices and 125 C took
9.15 ns.
cdec at 100 um2 met every row, but by 13 ps at that crossing, and a change of wiring alone can move
it by more (folding the PTAT core moved it by 0.04 ns), so cdec was kept at 200 um2. bcap had the least effect of
the three (0.08 ns at ff_hot and 1.14 V between 200 and 100 um2), and smaller sizes were not run.
The chosen sizes leave the settling rows 0.23 ns inside 8 ns at both crossings, against 0.58 ns
before. The phase margin at ff_hot rose by about a degree.

Headroom at ss_cold
-------------------

This table and the gain budget below were generated by ``make doc-amp`` from the schematic of the
design (the extracted netlist has the same devices, and these are dc figures).

.. include:: generated/pg_amp_headroom.rst

Two rows miss. X sits 0.4 mV under the 1.0 V of the plan's range, because the servo holds it at
vcmi less the input offset. The highest output that keeps the PMOS cascode at its vdsat is
0.837 V against the plan's 0.85 V; the cell needs 0.8 V. The emitters sit at about 0.155 V, just
above the plan's 0.15 V. The replica's
base sits at vcmi. The base-collector junctions of the PTAT core's 24-instance side and of the
loop's reference HBT are forward-biased by 0.25 and 0.26 V at ss_cold, which the plan sets no limit
for. At the failing crossing of the old cancellation loop (ss, wcs, 1.14 V, 125 C) they were
forward-biased by 0.13 and 0.20 V and their beta (238 and 236) was that of the other HBTs at their
currents, so they were not the cause of that miss (Corner crossings below).

Gain budget
-----------

.. include:: generated/pg_amp_budget.rst

The plan's expression reads 6.6 to 8.9 % above the simulated gain at the three corners, which
misses the 5 % that the issue of the amplifier asked for at tt (+7.2 %)
(``test_hand_gain_within_5_percent_of_simulation_at_tt`` is a listed miss). Three terms are
missing from it. The fold PMOS takes 3.4 to 4.1 % of the signal current at the fold nodes, the
tail outputs take about 1.3 % at the emitters, and the model's own gm is about 5 % lower than
Ic/VT. With those terms the expression lands within 1 % at every corner (-0.99 % at tt).

R_o is 1.5 to 1.9 times R_L, not the plan's 30 times. Over a third of the gain is therefore
set by MOS output resistance, and R_L is sized for a gain of 100 with that loss included. R_o
depends on the Vds margins of the fold sources and of the output mirror, which scale with the
bias current, so the gain follows the PTAT current more closely than the plan's expression says.

Figures
-------

The figures below come from ``signoff sim signoff/goc_term.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0`` on the extracted netlist of commit 5b1b84c (the gain over 40 samples with
``--samples 40``). The CI run of 21bfebe, which has the same amplifier, read the same figures for
every row and goal that it runs. Each bench is a
command in ``benches/amp/amp_bench.py`` that first runs its own circuit from a supply ramp and
takes the end state as the .nodeset of its operating point; a plain operating point fails at
ss_cold because the kit's npn13G2 heats itself.

================================================  ==========  ==========  ==========  ===============
figure                                            tt          ss_cold     ff_hot      limit or goal
================================================  ==========  ==========  ==========  ===============
amp_dc_gain (V/V)                                 100.25      101.30      95.67       92 to 108
phase-2 settling in goc_term, worse edge (ns)     7.04        12.15       5.05        at most 8
phase margin in amp_loop's network (deg)          63.9        66.2        61.0        at least 60
unity-gain frequency there (MHz)                  232         213         247
net current into X over its base current (%)      -0.10       -0.07       -0.17       -5 to 5
start-up, v(nr) over VT ln 24                     1.023       1.009       1.045       0.95 to 1.05
supply current (mA), amp_gain bench               1.059       0.777       1.502       2 (the cell's row)
================================================  ==========  ==========  ==========  ===============

The phase-2 settling is term_settle on the extracted goc_term (``doc/goc_term.rst``), which holds
amp_settling. The rows held at crossings read as follows.

==========================================  ==========  ===============
row                                         5b1b84c     limit or goal
==========================================  ==========  ===============
amp_x_residual_hot, ss_cold at 125 C (%)    -0.15       -5 to 5
amp_settling_hot, ss_cold at 125 C (ns)     6.89        at most 8
amp_dc_gain_low_supply, ff_hot at 1.14 V    94.22       92 to 108
amp_settling_low_supply, ff_hot at 1.14 V   5.99        at most 8
==========================================  ==========  ===============

Over 40 fixed-seed mismatch samples at tt the gain is 100.23 on average with a standard deviation
of 1.65, from 97.09 to 104.44, so mean - 3 sigma to mean + 3 sigma is 95.28 to 105.19 against 92
to 108 (amp_dc_gain_mc). The statistic moves between layouts, because the extracted devices are
numbered anew and each seed then falls on other devices. The PTAT core's small side has two
instances (2:48), which halves the variance of the one device that sets every current. Runs of the
schematic with the kit's mismatch libraries for one kind of device at a time (20 seeds each,
scratch runs of an earlier sizing that the repository does not keep) put most of the gain's sigma
on the PTAT core's npn13G2, because the gain follows the bias current through R_o as well as gm.

amp_settle applies 0.1 V steps in an idealized phase-2 network at 20 fF units (C1 to vin, Cq to voq,
C2 and C3 to out, Ch to X, 0.1 pF at out, no switches and no wiring) with X floating on Ch. Each edge
runs from its own power-up with X held where out sits at 0.4 V or 0.8 V; an ideal bench switch lets
X go 5 ns before a 0.2 ns step of vin through C1, and the run ends 16 ns after it. The settling time
is the last exit from 0.1 % of the final value (``cistermcells.measure.settling``). It serves the
stretch rows at two crossings; at ss_cold it reads 5.01 ns. The run is sensitive to any net current
into X, because X floats on Ch: in this network 1 nA moves out by about 2.5 mV/us.

The fold-node figure of amp_settle reports whether a fold node fell below its HBT's base during the
falling step. It does at every crossing run, by 139 to 207 mV, and the bench prints
fold_below_base = 1. This is not the starvation of R6: the fold sources carry 2.2 times the tail,
and the dip comes from X itself, which the edge kicks well above vcmi. A forward base-collector
voltage of 0.2 V is far from conduction in npn13G2, but the check as worded is missed, and it stays
a listed miss.

The planted fault amp_load_missized (``tests/faults/amp_load_missized.patch``, R_L of 10 segments
instead of 8) reads 115.03, 116.58 and 108.89 at tt, ss_cold and ff_hot in the faults check of the CI
run of 21bfebe and fails amp_dc_gain, as R8 asks. At ff_hot it clears 108 by only 0.89 V/V, because
R_o is 1.5 times R_L there, so a longer R_L raises the gain by less.

Corner crossings
----------------

Five of the amplifier's benches (all but amp_base_loop) run on the extracted netlist at the
crossings of the plan's Verification section: the three locked corners at 1.14 and 1.26 V and at
-40, 27 and 125 C, and ff with hbt wcs, ss with bcs passives, ff with wcs passives, sf and fs
(typical passives and HBTs), each at 1.14 and 1.26 V and at -40 and 125 C.
``signoff/crossings.toml`` adds those corners to ``signoff/goc_term.toml``, and
``make crossings CORES=6`` runs them outside CI and writes the table below with
``python -m cistermcells.design.crossings``. The cell output shift column applies the plan's
0.12 mV/nA to the net current into X.

Before the repair
^^^^^^^^^^^^^^^^^

The same runs at faf2435, the design of issue 8, gave 17 misses in 38 crossings. The X-current
columns of this table come from amp_xcurrent run again at faf2435 with the bench of 178ab93,
which also prints the two currents; the other benches are the runs of faf2435's bench.

.. include:: generated/pg_amp_crossings_before.rst

The cause was found from the operating point at ss, wcs, 1.14 V, 125 C, on the schematic (scratch
runs of every device's bias, not kept in the repository):

- The loop that held the replica's base worked into a diode of four mirror units on gb, so its
  reference HBT had to carry four times the base current that the mirror supplies. Its tail was
  1.16 uA at that crossing, so it could serve at most 0.29 uA of base current, against the
  replica's 0.38 uA. The reference HBT took the whole tail, the sense HBT carried 1 nA, and the
  loop had no gain left.
- br fell to 0.757 V. The replica's tail output then sat at 0.092 V of Vds against its vdsat of
  0.176 V, so the replica ran at 38.7 uA per instance against the pair's 50.9 uA, and its base
  current matched the 0.29 uA that the loop could give.
- The x copy returned 0.278 uA (its Vsd of 0.14 V against the input device's 0.38 V) against the
  X side's 0.379 uA of base current: +26.6 %, 101 nA net, about 12 mV at the cell's output.
- The two forward-biased HBTs of the headroom table were not the cause. At that crossing the PTAT
  core's 24-instance side and the loop's reference HBT had 0.13 and 0.20 V of forward
  base-collector bias and a beta of 238 and 236, that of the other HBTs at their currents.
- The tail, fold, cascode and output-mirror devices of the signal path had Vds at least 1.1 times
  vdsat there, except the diode-connected side of the output mirror's cascode (0.71). The
  base-current mirror's copies worked at 0.93 times vdsat and its input device at 2.55.

A hand figure from that operating point gives the same result: the X side's base current is
2 x 50.88 uA / 268.2 = 379.4 nA, the loop can supply 1.155 uA / 4 = 289 nA, the copy returns
278 nA after its Vds loss, and the net is 101 nA (simulated 101.0 nA).

The repair
^^^^^^^^^^

Three attempts were made at the loop, each run at sixteen crossings on the schematic:

- Two diode units and twice the loop's tail: the loop no longer ran out, but its imbalance put br
  51 mV above vcmi at tt, and the residual read -7.5 to -24 %. The replica's tail output and the
  mirror's input then worked at other Vds than the pair's and the copies.
- An NMOS loop pair with an active load and an NMOS capacitor on br: the first NMOS pair had no
  headroom under gates at 1.0 V, and the capacitor's gate leakage (62 nA at tt, 1.14 V) went
  into br and read -60 % at tt.
- The design of this note: the npn13G2 loop pair works into an active load and gb carries a series
  zero. Its residual is -0.3 to +1.7 % at every crossing.

The loop's gain was read on the schematic by breaking it at the sense HBT's base with a series
source (a scratch deck, not kept): 2,800 to 16,500 at 1 kHz over sixteen crossings of the four
corners tt, ss_cold, ff_wcs and ff with hbt wcs at both supply ends and -40 and 125 C, a crossover
of 3.8 to 12 MHz, and at least 64 degrees of phase margin (at tt, -40 C). With the old diode
load the loop had no gain at the failing crossing.

The hand figure of the repaired design, at the worst crossing for the base current (ff with hbt
wcs, 1.14 V, 125 C), is ``python -m cistermcells.design.cancellation --run-dir DIR``, and its test is
``tests/test_cancellation.py``. It adds the X side's base current from one instance's ic and
beta, the replica's and the loop's sense base currents that the input device supplies, the 1:1
mirror ratio and the x copy's Vds error through the input device's gds. At 178ab93 it gives
458.3 nA of base current, 459.5 nA returned and -1.22 nA net, equal to the simulation to the
picoampere. The hand figure takes the base currents from the simulation, so it checks the
current balance at br and X and the mirror model rather than predicting beta. Its net is set by
the sense HBT's base current (-1.72 nA), which the 50 % tolerance on the net would catch if it
were dropped or doubled; the Vds term (+0.04 nA) is far inside that tolerance.

After the repair
^^^^^^^^^^^^^^^^

.. include:: generated/pg_amp_crossings.rst

The table is ``make crossings CORES=6`` at commit 21bfebe. Every figure at the locked corners' own
devices meets its bound at every temperature and supply. Six figures miss, all at crossings that
the locked corners can't name:

- The gain at ff with hbt wcs, 125 C and 1.14 V reads 90.93 against 92. R_o is 1.5 to 1.9 times R_L
  at the corners, so the hot, fast MOS devices take more of the gain than they did when R_L was
  larger.
- amp_settle at ff with hbt wcs and at ff with wcs passives, 125 C, reads 10.4 to 12.2 ns. These
  crossings also missed before the amplifier was sped up (8.6 to 9.2 ns). At ff with hbt wcs,
  125 C and 1.14 V the falling edge ends on a slow, nearly straight approach of about 0.05 % of the
  step per 2 ns from 8 ns on (the rising edge is inside 0.1 % from 6 ns). Whether that is the drift
  of the floating X (1.9 nA net of 805 nA of base current there) or a slow internal node was not
  separated. The cell's own settling at these crossings (term_settle) was not run.
- amp_loop at ss with bcs passives, -40 C and 1.26 V printed no value, because ngspice found no
  operating point for the loop deck (the power-up run itself finished).

They stay listed misses.

Held in CI
^^^^^^^^^^

Four stretch rows with goals in ``signoff/goc_term.toml`` hold mended crossings in every signoff
run, at corners the configuration has, by ``at`` entries:

- amp_x_residual_hot and amp_settling_hot at ss_cold's devices at 125 C (ss, wcs, 1.14 V):
  the largest residual before the repair (+26.6 %) and a settling run that drifted.
- amp_dc_gain_low_supply and amp_settling_low_supply at ff_hot's devices at 1.14 V (ff, bcs,
  125 C): a settling miss before the repair (8.15 ns) and the nearest reachable crossing to the
  gain miss at ff with hbt wcs, which the locked corners can't name.

ss_cold at 125 C is enough for the residual: the loop's accuracy no longer depends on the base
current, and this crossing has the most base current of the crossings the locked corners reach
and the least supply, which is where the old loop ran out. The gain's worst crossing (90.93 at ff
with hbt wcs, a listed miss) lies 3.3 V/V below the held one (94.22), so the held row would not
catch a loss of less than that at the worst crossing; ``make crossings`` does.

Margins
^^^^^^^

The design target is 20 % of a row's span. For a row with one bound we take 20 % of that bound.
The locked column is the ``signoff sim`` runs of commit 5b1b84c (Figures) and the crossing column
is ``make crossings`` at 21bfebe.

======================================  =================  ======  ========================  ======  ======
row                                     worst locked       margin  worst crossing            margin  target
======================================  =================  ======  ========================  ======  ======
amp_dc_gain (92 to 108)                 ff_hot, 95.67      3.67    ff hbt wcs 125 C, 90.93   -1.07   3.2
amp_dc_gain_mc (92 to 108)              95.28 to 105.19    2.81    not run                           3.2
amp_settling, term_settle (at most 8)   ss_cold, 12.15     -4.15   not run                           1.6
amp_settle (at most 8 ns)               ss_cold, 5.01      2.99    ff hbt wcs 125 C, 12.15   -4.15   1.6
x residual (-5 to 5 %)                  ff_hot, -0.17      4.83    ss bcs -40 C, 1.67        3.33    2.0
phase margin (at least 60 deg)          ff_hot, 61.0       1.0     ss bcs 125 C, 60.12       0.12    12
start-up (0.95 to 1.05)                 ff_hot, 1.045      0.005   ff_hot 125 C, 1.045       0.005   0.02
======================================  =================  ======  ========================  ======  ======

Only the residual meets the target everywhere, and the gain and its mismatch row at the locked
corners come near it. The phase margin has about a degree at ff_hot: the faster loop moved the
crossing frequency in amp_loop's network to 213 to 247 MHz, closer to the fold's mirror-path poles.

Bench time
----------

Minutes of each bench run in the signoff run of commit 178ab93, from the first file written in
each run folder to the last write of its command log (eight runs at a time on this machine, one
thread each). The two crossing columns are the runs of the stretch rows that hold crossings in CI
(ss_cold devices at 125 C, ff_hot devices at 1.14 V):

==============  ======  =======  ======  ===============  ==============  ==================
bench           tt      ss_cold  ff_hot  ss_cold, 125 C   ff_hot, 1.14 V  40 samples at tt
==============  ======  =======  ======  ===============  ==============  ==================
amp_gain        0.24    0.23     0.24                     0.23            9.8 (0.25 each)
amp_settle      0.78    0.71     0.76    0.75             0.78
amp_loop        0.25    0.17     0.25
amp_xcurrent    0.20    0.16     0.19    0.19
amp_startup     0.15    0.16     0.15
==============  ======  =======  ======  ===============  ==============  ==================

amp_base_loop runs only for its row, at ff_hot's devices at -40 C and 1.14 and 1.26 V. A run of
its 100 us takes 4.6 to 4.8 minutes (``signoff sim`` at both supplies with a CI run sharing the
machine, and the bench run directly at 1.14 V).

The runs of the table add up to 16.4 minutes of one core, of which the four crossing runs take 1.95,
and the spec group of the signoff run took 2.6 minutes on this machine. On CI's two cores that is
about 8 minutes of benches, inside the 20 minutes of the plan's budget for benches; the fault adds
one build and three gain runs, under a minute.
