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

- The input pair is ``hbt_pair_u2_r2_d1``: two npn13G2 instances a side, 82 uA a side at tt, with
  its two-instance replica in the same row. R_E is two rppd halves of about 250 ohm between the
  emitters (rea, reb), so that its centre em carries the emitters' common mode and no dc current.
- Each fold source carries 180 uA at tt, 2.2 times its side's tail current (R6). The fold sources
  and the PMOS cascodes are one cascoded mirror; a resistor in its reference (rfc) sets the fold
  sources' Vsd to about 0.2 V.
- An lv NMOS cascode mirror turns the fold single-ended. Its cascode gate gcn comes from a diode
  at the cascode's current density above a resistor (cbias, rbn), which gives the lower devices
  about 0.2 V of Vds. gcn and the PMOS cascode gate pc each carry a MOS decoupling capacitor
  (cdec, pdec). Without them the output's swing reaches those gates through the cascodes' Cgs, and
  their slow recovery added 2 to 5 ns of settling at ff_hot.
- R_L is a string of 16 rppd segments of about 5.3 kohm from out to vcmo (rl).

The bias comes from one current.

- A PTAT core, npn13G2 1:24 (``hbt_pair_u1_x24_d1``) with R_B of about 8.2 kohm, sets about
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
- The loop's tail is 1/12 of a PTAT unit, about 0.4 uA at tt. Its sense side draws its base current
  from br, which the copies then also return into X, so that share is kept under 0.5 % of the
  replica's base current (``tests/test_pg_amp.py``).

Every device of every cell is in this table, generated from the design by ``make doc-amp``:

.. include:: generated/pg_amp_devices.rst

Layout
------

The 23 cells stand on two shelves either side of a routing channel. Each port of a cell drops on
Metal4 from its pin to one Metal5 track of its net in the channel. The block's GDS keeps every
library cell as a child cell, so the ring and dummy check reads them in place.

=====================  =============================  ===============================
item                   figure                         run
=====================  =============================  ===============================
size                   584.48 x 70.02 um              ``make views``, views/lef/pg_amp.lef
area                   40 925 um2                     signoff run at faf2435
devices after LVS      340                            signoff extraction at faf2435
wiring of inn (X)      20.7 fF                        extracted netlist at faf2435
wiring of inp          18.2 fF                        extracted netlist at faf2435
wiring of out          64.1 fF                        extracted netlist at faf2435
=====================  =============================  ===============================

The wiring figures are sums of the extracted coupling capacitors on each net. inn couples 6.2 fF
to inp and 7.4 fF to vdd. The cell's drc, lvs, pex and lef checks pass in signoff, and the ring
and dummy check and the kit's antenna deck pass in ``make check``.

Headroom at ss_cold
-------------------

This table and the gain budget below were generated by ``make doc-amp`` from the schematic of the
design at faf2435 (the extracted netlist has the same devices, and these are dc figures).

.. include:: generated/pg_amp_headroom.rst

Three rows miss by a few millivolts. X and the replica's base sit 0.3 and 1.2 mV under the 1.0 V
of the plan's range, because the servo and the loop hold them at vcmi less an offset. The highest
output that keeps the PMOS cascode at its vdsat is 0.843 V against the plan's 0.85 V; the cell
needs 0.8 V. The base-collector junctions of the PTAT core's 24-instance side and of the loop's
HBT are forward-biased by about 0.27 V at ss_cold, which the plan sets no limit for.

Gain budget
-----------

.. include:: generated/pg_amp_budget.rst

The plan's expression reads 6.4 to 9.2 % above the simulated gain at every corner, which misses
the 5 % that the issue asks for at tt (+6.9 %) (``test_hand_gain_within_5_percent_of_simulation_at_tt`` is
a listed miss). Three terms are missing from it. The fold PMOS takes 4 to 5 % of the signal
current at the fold nodes, the tail outputs take about 1.3 % at the emitters, and the model's own
gm is about 4 % lower than Ic/VT. With those terms the expression lands within 1.2 % at every
corner (-1.18 % at tt against a test bound of 1 %, also a listed miss).

R_o is 2.6 to 2.9 times R_L, not the plan's 30 times. About a quarter of the gain is therefore
set by MOS output resistance, and R_L is sized for a gain of 100 with that loss included. R_o
depends on the Vds margins of the fold sources and of the output mirror, which scale with the
bias current, so the gain follows the PTAT current more closely than the plan's expression says:
3 % more R_B lowered the gain by 3 % in an early version, and by 1.35 % after those margins were
widened.

Figures
-------

All figures below come from the signoff run of commit faf2435 (``signoff run
signoff/goc_term.toml``, 2026-12-23) on the extracted netlist, except where a row says otherwise.
Each bench is a command in ``benches/amp/amp_bench.py`` that first runs its own circuit from a
supply ramp and takes the end state as the .nodeset of its operating point; a plain operating
point fails at ss_cold because the kit's npn13G2 heats itself.

================================================  ==========  ==========  ==========  ===============
figure                                            tt          ss_cold     ff_hot      limit or goal
================================================  ==========  ==========  ==========  ===============
amp_dc_gain (V/V)                                 100.26      100.08      97.53       92 to 108
amp_settling, worse edge (ns)                     4.83        5.33        7.88        at most 8
phase margin in the phase-2 network (deg)         72.0        73.7        65.4        at least 60
net current into X over its base current (%)      -0.73       -0.27       -1.57       -5 to 5
start-up, v(nr) over VT ln 24                     1.024       1.011       1.046       0.95 to 1.05
fold node less its base, falling step (mV)        -148        -169        -138        (reported)
supply current (mA), amp_gain bench               0.638       0.467       0.907       1 or less
================================================  ==========  ==========  ==========  ===============

Over 40 fixed-seed mismatch samples at tt the gain is 100.30 on average with a standard
deviation of 2.24 (2.2 %), from 95.9 to 105.9, so mean - 3 sigma to mean + 3 sigma is 93.6 to
107.0 against 92 to 108 (amp_dc_gain_mc, met with 1.0 V/V to spare at the top). The statistic
moves by a few tenths between layouts, because the extracted devices are numbered anew and each
seed then falls on other devices: the run of 37617ba, with R_L 1 % longer, gave 94.3 to 107.8.
With the plan's first sizes the same row gave 89.3 to 107.8.

During the design, runs of the schematic with the kit's mismatch libraries for one kind of
device at a time (20 seeds each, scratch runs that the repository does not keep) put 3.7 % of
gain sigma on the HBTs, 1.6 % on the MOS devices and 0.6 % on the resistors; with mismatch in the
PTAT core's npn13G2 alone it was 3.8 %, in the input pair alone 0.2 %. The PTAT core's single
instance sets the current, and the gain then followed the current one for one, because R_o fell
with the Vds margins that the current sets. Wider margins in the fold sources and the output
mirror brought the whole to 2.2 %.

The settling bench applies 0.1 V steps in the cell's phase-2 network at 20 fF units (C1 to vin,
Cq to voq, C2 and C3 to out, Ch to X, 0.1 pF at out) with X floating on Ch. Each edge runs from
its own power-up with X held where out sits at 0.4 V or 0.8 V; an ideal bench switch lets X go
5 ns before a 0.2 ns step of vin through C1, and the run ends 16 ns after it. The settling time is
the last exit from 0.1 % of the final value (``cistermcells.measure.settling``). ff_hot is the
tight corner: 7.88 ns, with 0.12 ns to spare. There, the rising edge ends on a drift of a few
microvolts a nanosecond, which the residue of the base-current cancellation gives X when out
sits away from vcmo.

The fold-node figure reports whether a fold node fell below its HBT's base during the falling
step, as the issue asks. It did at every corner, by 138 to 169 mV, and the bench prints
fold_below_base = 1. This is not the starvation of R6: the fold sources carry 2.2 times the tail,
and the dip comes from X itself, which the edge kicks 60 to 160 mV above vcmi, while the fold
nodes sit near 0.96 to 1.02 V. A forward base-collector voltage of 0.15 V is far from conduction
in npn13G2, but the check as worded is missed, and it stays a listed miss.

The planted fault amp_load_missized (``tests/faults/amp_load_missized.patch``, R_L of 20
segments instead of 16) gives 114.0 to 117.7 in the same run and fails amp_dc_gain, as R8 asks.

Bench time
----------

Minutes of each bench run in the signoff run of commit faf2435, read from the times of the run
folders' command logs (eight runs at a time on this machine, one thread each):

==============  ======  =======  ======  ==================
bench           tt      ss_cold  ff_hot  40 samples at tt
==============  ======  =======  ======  ==================
amp_gain        0.25    0.17     0.25    11.2 (0.28 each)
amp_settle      0.96    0.88     0.91
amp_loop        0.45    0.24     0.31
amp_xcurrent    0.24    0.21     0.28
amp_startup     0.24    0.17     0.16
==============  ======  =======  ======  ==================

The runs add up to 16.9 minutes of one core, and the whole signoff run took 2.7 minutes on this
machine. On CI's two cores that is about 8 minutes of benches, inside the 20 minutes of the plan's
budget for benches; the fault adds one build and three gain runs, under a minute.
