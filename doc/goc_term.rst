Terminations goc_term and conv_term
===================================

goc_term is the gain- and offset-compensated LDI termination of Radev and Ivanov (their Fig. 1b),
sized by the precise-gain equations for A0 = 100 and built only from our own library cells:
one CapArray, PMOS and CMOS SwitchPairs and the amplifier pg_amp. conv_term is the conventional
cell of their Fig. 1a with the same amplifier, switch families and unit, and serves only the
offset ratio. Both are frozen ``Block`` dataclasses (``cistermcells/blocks/goc_term.py`` and
``conv_term.py``), and ``cistermcells.build`` writes their views.

Every figure below was measured on the schematic by ``make term-schematic`` at the commit that
the generated tables name, unless the text names another run.

Floorplan
---------

The area row holds goc_term's bounding box, amplifier included, to 50,000 um2. The boxes below
were read from the GDS that ``cistermcells.build`` wrote at commit 597e5b7, before any of the
changes of this section.

.. list-table:: Parts of goc_term before the floorplan
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Box, um
     - Area, um2
   * - pg_amp (27 library cells, 24,627 um2 of cell boxes)
     - 627.42 x 70.62
     - 44,308
   * - capacitor array (162 units and the dummy ring)
     - 100.60 x 110.48
     - 11,114
   * - 19 switches, each cell's own box
     - 8.05 to 49.66 wide, 11.9 to 16.9 tall
     - 5,548
   * - sum of the parts
     -
     - 60,970

The parts alone exceed the row by 22 % before any wiring, so every part changes.

- **Two shelves.** goc_term is a block of the composer. The amplifier stands alone on the top
  shelf and the array and the switches on the bottom shelf, with the channel between them. The
  composer stacks cells in one place of a shelf, nearest the channel first, so the switches stand
  in columns as tall as the array. A block reaches another block's channel through exits, Metal4
  risers from its tracks to one side of its box, so pg_amp leaves every port at its bottom edge.
- **Bottom shelf, left to right.** The output-domain CMOS switches in two stacks (s1i, s1v, sqi
  and sqv, 49.7 um wide, then s3o and s3v), the array, the X switch s2x beside the array's X
  plates, and the X/N-domain PMOS switches (s2n, shn, shr and snr in one stack, s1n, s1r and s3n
  in another, then sqn, sqr and s3r alone). A PMOS switch of 9 um has room for its own drops
  only, so it stands alone or outermost in a stack. The bottom plates' switches thus sit left of
  the array and the top plates' right of it, beside the plates they serve.
- **Channel.** The tracks lie in three groups from the top down: the eight clocks, then vdd,
  vss, vcmo and vcmi, then X and N, so the references and supplies run between the clocks and the
  floating nodes. X runs from the array's X plates to s2x and up to pg_amp's X exit, which stands
  above them.
- **Fill.** The switch columns and the spaces of 3 um between places give a bottom shelf about
  246 um wide at the array's height. With the array at the plan's 0.006 mm2 (about 77 um tall)
  and a channel of about 15 um, pg_amp must fit about 246 x 110 um (27,000 um2), where its cells
  now fill 24,627 um2. Its smaller decoupling devices, a folded PTAT array and stacked shelves
  make that room.

.. list-table:: Area budget of goc_term
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Budget
     - Drawn
   * - box width (the bottom shelf)
     - 246 um
     - see Layout
   * - pg_amp
     - 246 x 110 um
     - see Layout
   * - channel
     - 15 um
     - see Layout
   * - bottom shelf (the array's height)
     - 77 um
     - see Layout
   * - goc_term
     - 246 x 202 um = 49,700 um2
     - see Layout

Layout
------

The layout departs from the plan above. With pg_amp restacked on two shelves (308.88 x 135.27 um at first)
the plan's floor could not be routed, because the track groups' order crossed the drops of the
amplifier's exits in a cycle, and a floor whose bottom shelf holds the array and a bottom shelf of
switches in columns as tall as the array (129 um) would have been wider than the amplifier. The
drawn floor puts the array and the amplifier side by side on the bottom shelf and the switches in
stacks of two on the top shelf:

- **Bottom shelf.** The array (71.30 x 129.17 um), then pg_amp, whose exits leave at the top of its
  box. pg_amp's pair and base-current mirror stand at the left end of its top shelf, so X leaves
  pg_amp 40 um from its left edge, beside the array's X plates.
- **Top shelf, left to right.** The output-domain CMOS pairs (s1i over s1v, sqi over sqv, s3o over
  s3v) over the array's bottom-plate pins, then s2x, then the X/N-domain PMOS pairs in stacks of two
  (s2n and snr, shn and sqn, shr and sqr, s1n and s3n, s1r and s3r) over the X plates and the
  amplifier's left end. conv_term takes the same floor with its own switches.
- **Channel.** From the top down: the clocks, the signals (vin, voq, vamp, out and the bottom
  plates), the references and supplies (vss, vcmo, vcmi and vdd, which run the whole width), then
  X, N and the top plates that join N in phase 2. In the cells of a stack past the innermost, the
  drops of X, N and the top plates keep 1.8 um from the clocks' drops, the quiet ones gathered at
  the stack's left and the clocks at its right.

.. list-table:: Boxes of the drawn cells (``cistermcells.build`` at commit 5b1b84c)
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Box, um
     - Area, um2
   * - goc_term
     - 493.14 x 201.35
     - 99,294
   * - conv_term
     - 503.34 x 198.95
     - 100,139
   * - pg_amp
     - 418.84 x 150.65
     - 63,098
   * - goc_term's array
     - 71.30 x 129.17
     - 9,210
   * - conv_term's array
     - 81.50 x 76.85
     - 6,263

.. image:: pictures/goc_term.png
   :width: 100%

goc_term as drawn, rendered by ``make pictures`` (``cistermcells.pictures``) from the GDS built at
commit 5b1b84c. The array stands at the left of the bottom shelf and pg_amp
right of it, with the switch stacks above the channel. ``doc/pictures`` also holds conv_term and
pg_amp.

X, N and the couplings
^^^^^^^^^^^^^^^^^^^^^^

``make doc`` reads C_X and C_N from signoff's extraction into the sizing model's report
(``doc/generated/termination_model.rst``, sections C_X piece by piece, C_N piece by piece and
Margins at goc_term's extraction, made by ``make doc`` after ``signoff run signoff/goc_term.toml
--only drc,lvs,pex,lef`` on the layout of commit 5b1b84c; the report names the commit). The pieces of C_X are the array's wiring on Ch's top plate (36.08 fF), s2x
open (10.39 fF) and pg_amp's input (37.30 fF, of which 31.94 fF is pg_amp's own wiring on inn), 83.77
fF in all. goc_term's flat extraction adds its own tracks and reads 107.97 fF of wiring on X, so
C_X is 121.80 fF with the devices, against the plan's 20 fF (R5), and C_N is 714.70 fF.

.. list-table:: The model's margins at goc_term's extraction (A = 92 to 108)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Case
     - C_X, fF
     - C_N, fF
     - clean cell, worst %
     - C2 fault, least %
     - C2 fault, worst %
   * - C_X and C_N lumped
     - 121.80
     - 714.70
     - 1.094
     - 0.408
     - 0.834
   * - devices lumped, every wiring coupling by net and phase
     - 13.82
     - 371.68
     - 0.568
     - 0.882
     - 1.264

The second case is the one to use. The single couplings that move the error most are listed in the
model's report. Each capacitor's wiring from its top to its own bottom plate (0.486 to 0.488 fF per
unit after the array's trims) moves its capacitor, and they cancel against one another. Of the
rest, the array's own couplings from top plates on N to other capacitors' bottom plates dominate
(c1v to c3n 5.94 fF, +0.93 %; c3o to chn 2.49 fF, -0.77 %; out to chn 8.57 fF, -0.65 %), since
each fF between N and out or C3's bottom plate acts as part of C3 (320 fF). The channel added
6.3 fF between c1n and out and 3.2 fF between c1n and c3o while the signals shared rows with the top
plates (c1n to out alone cost 0.48 %). With the signals above the references, on the drawn floor, it
adds 0.07 and 0.05 fF. The channel's largest couplings now join X to C2's top plate (11.0 fF, which
acts as part of Ch in phase 2 and costs about 0.08 %) and N to out (0.58 fF). In the cells of a stack the drops of N and the clocks first ran side by side for up to
67 um, which put 18 fF from p2e and 7.9 fF from p1 on N. The clearance of 1.8 um between the drops
of quiet and noisy nets brought the clocks' share on N to 7.2 fF, most of it the switches' own
wiring, with each clock and its complement within a few fF of each other.

The array's couplings listed in the design review are now part of the model and of every bench
run on the extracted cell. C2's top to Ch's top (10.57 fF) adds -0.07 to -0.08 %, C1's and C3's top
to Cq's top add nothing because the three plates join the same nets in both phases, and the
bottom-to-bottom couplings add -0.41 % together (``doc/termination_design.rst``).

Area (listed miss)
^^^^^^^^^^^^^^^^^^

goc_term's box is 99,294 um2 against the row's 50,000 um2. Its library cells take 42,681 um2
(pg_amp's 26 cells 27,923, the array 9,210 and the 19 switches 5,548), so the row asks for 85 % of the
box to be cells, and the shelves reach 43 %. pg_amp alone fills 44 % of its box, because the stacks
of one shelf differ in height by up to 40 um and each place keeps 3 um from the next. The array
can't go much below its 9,210 um2 at its pitch (about 7,700 um2 for 162 units and their ring, by the
array's note in the library document).

Three attempts are recorded:

1. The plan's floor, with pg_amp at its former box (627.42 x 70.62 um) on the top shelf and the
   array with switch columns on the bottom shelf: 614.06 x 243.62 um = 149,597 um2 once pg_amp's
   PTAT array was folded (commit 3fcfbf4 and the folded core of the merge f61ca5b, before pg_amp was
   restacked).
2. Smaller parts: pg_amp's decoupling devices pdec and cdec at a quarter of their gate area, its PTAT
   array folded into five rows of five, and the array redrawn from 11,114 to 9,210 um2. pg_amp
   restacked on two shelves came to 308.88 x 135.50 um (41,853 um2) from 44,308 um2, and the plan's
   floor around it could not be routed.
3. The drawn floor: 383.18 x 186.20 um = 71,348 um2, and 71,260 um2 once bcap was enlarged again
   (pg_amp's note). The PTAT core then took two instances on its small side, because the gain's
   mismatch row missed on the stacked layout (pg_amp's note, Figures), which made it 78,488 um2.
   The amplifier that settles phase 2 (pg_amp's note, Loop bandwidth) then made it 99,294 um2.

Meeting the row would need pg_amp at about 75 % fill, that is cells that tile in both directions
rather than shelves, or a smaller amplifier, and a switch shelf no wider than what it serves.

Circuits
--------

.. list-table:: Ports of both cells
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Direction
     - Description
   * - vin, voq
     - in
     - input and feedback signals, around vcmo
   * - out
     - out
     - cell output, valid at the end of phase 2
   * - vcmi, vcmo
     - in
     - references of the X/N domain (1.0 V) and of the output domain (0.6 V). Each must be fed
       through at most 100 ohm and decoupled to vss by at least 20 pF at the cell. With 100 ohm
       and no decoupling goc_term's output offset misses its row (table below)
   * - vamp
     - in
     - the amplifier's + input, tied to vcmi in use and moved by a bench to apply an offset
   * - p1, p1n, p1e, p1en, p2, p2n, p2e, p2en
     - in
     - clocks and their complements, 0 to vdd
   * - vdd, vss
     - supply
     - 1.2 V +-5 %

.. list-table:: Output offset of the extracted goc_term at zero input against the drive of vcmi and vcmo (mV; row -5 to 5)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Drive of the references
     - tt
     - ss_cold
     - ff_hot
     - ff, bcs, 125 C, 1.14 V
   * - ideal sources and clocks
     - +2.22
     - +1.96
     - +1.71
     - +1.69
   * - 100 ohm and 20 pF
     - +2.58
     - +1.46
     - +3.83
     - +7.41
   * - 100 ohm, no decoupling
     - -7.24
     - -2.83
     - -11.49
     - -9.49

These are scratch runs at commit 8ca8bc3 on signoff's extraction of goc_term, 32 periods at T/50
and reltol 1e-4, with the offset read as term_offset reads it (the mean of the last 8 reads against
0.6 V). The ideal row ties vin and voq to vcmo as term_offset does, with ideal references and
ideal clocks at term_settle's edges, and lies within 0.05 mV of term_offset's figures in CI (+2.217,
+1.949 and +1.669 mV). The other two rows take the clocks from kit buffers as term_settle does, and vin and voq each through 1 kohm from a 0.6 V source. The last
column is the corner crossing of fast devices, hot, at low supply, where 20 pF does not hold the
row. conv_term was not run with these drives.

The capacitor counts are computed in code from the POG equations and rounded to units of Cq/16
(20.016 fF at cap_typ). goc_term takes C1 32, Cq 16, C3 16, C2 49 and Ch 49 units from equation (8),
and conv_term takes C1 32, Cq 16, C3 15 and C2 50 units from equation (3). conv_term's C3 lies
2.5 % under its POG value, which leaves it 1.6 to 2.2 % of magnitude error from quantization
alone (Termination cell: sizing, z-domain model and behavioural benches). It has no magnitude row. Top plates face X and N, C2's
bottom plate is out, and Ch's top plate is X in both phases.

The X/N domain (plates at vcmi) uses PMOS pairs on the early phases and the output domain uses
CMOS pairs on the main phases. Every well of a PMOS is tied to vdd and every NMOS substrate to
vss. The tables below are generated from the blocks by ``make doc``
(``python -m cistermcells.design.term_report cells``).

.. include:: generated/goc_term_cells.rst

Three changes to the plan's switch table
----------------------------------------

The first transistor-level runs of the plan's table, with every X/N switch on its early phase and
the early phases rising with their main phases, read an output offset of +17 mV at tt and a flat
-0.6 % magnitude error. Three changes followed. Each keeps the charge analysis of the switch table,
so the z-domain model is unchanged but for the reset of C_N.

- **N is reset to vcmi in phase 1** (switch snr, PMOS 9 um on p1e). In the plan N floats alone
  through phase 1 and keeps the charge that the opening of the five N switches left on its own
  capacitance (about 200 fF of junctions and dummy channels). N fell 28 mV at every opening, and
  that charge came back into N's island every period. In a 30-period zero-input run at tt the
  offset fell from +17.0 mV to +2.2 mV with the reset (scratch runs of the diagnosis, not kept).
- **Ch's reset switch (shr) opens on the main phase p1**, after the X switch s2x has opened on p1e.
  Ch then keeps the error of phase 1 with its other plate still on vcmi, and shr's own charge lands
  on Ch's bottom plate, which joins N. With both changes the same run read +0.7 mV.
- **The early phases lead their main phases at both edges by 0.25 ns.** The plates that face X and
  N join N before the bottom plates move at the start of phase 2, so the switches on N never close
  across a voltage set by the signal. This change did not move the magnitude error at tt (below),
  but it keeps the channel charge at closing independent of vin and out.

The C_N reset makes the model's C_N a capacitor that phase 1 takes to vcmi. At 160 fF it moves the
error by 0.03 % at f_g against a free C_N, which is inside the margins of
``doc/generated/termination_model.rst``.

Clocking
--------

The clocks are ideal sources in the bench (``benches/term/clocks.inc``), 0 to vdd with 50 ps edges,
at 54 MHz (T = 18.519 ns). A run starts inside phase 1, so that at the operating point every plate
but X and N sits on a reference.

.. list-table:: Edges within one period, where each edge starts
   :header-rows: 1
   :widths: 20 20 20 40

   * - Clock
     - Rises at
     - Falls at
     - Note
   * - p1e
     - T + 0.20 ns
     - T/2 - 0.45 ns
     - X, N and the plates that face them
   * - p1
     - T + 0.45 ns
     - T/2 - 0.20 ns
     - output domain and shr
   * - p2e
     - T/2 + 0.20 ns
     - T - 0.45 ns
     - 0.35 ns after p1 ends its fall
   * - p2
     - T/2 + 0.45 ns
     - T - 0.20 ns
     - 0.35 ns before p1e starts its rise
   * - read instant
     - 
     - T - 0.50 ns
     - end of phase 2, 0.05 ns before p2e falls

Phase 2 leaves 8.31 ns from p2's rise to the read instant. The complements are the inverted
pulses with the same edges.

Benches
-------

term_response, term_offset and term_offset_ratio are plain ngspice decks in ``benches/term`` listed
in ``signoff/goc_term.toml``, with a post-processing command (``python3 -m cistermcells.measure.term``)
that reads their wrdata files (``numdgt`` 12). term_settle and term_charge are commands that write
and run their own decks. Each bench holds the cell with a 100 fF next-stage load. X and N start at
vcmi by ``.ic``, because they float on capacitors.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Run
     - Figures
   * - term_response
     - One run of 145 periods: four held tones of 25 mV (1.0, 2.35, 4.2 and 6.105 MHz, more than fs/64
       apart) tracked in phase 1 and held through phase 2 for 85 periods, 28 discarded and 57 fitted,
       then vin at vcmo + 0.1 V for 30 periods and at vcmo - 0.1 V for 30, each level opening with three
       boosted periods (Bench times and the CI budget). reltol 1e-4, step T/100.
     - mag_err_pct over dc, the four tones (the 4.2 MHz tone lies between f_p and f_g), phase_err_deg
       at f_p, idd_ma as the mean of -i(vdd) over the 57 fitted periods
   * - term_offset
     - Zero input, 32 periods from the reference levels, reltol 1e-4, step T/50
     - offset_mv, the mean of the last 8 reads against vcmo
   * - term_offset_ratio
     - Both cells at zero input in one run. vamp steps 10 mV above vcmi a quarter period into the 31st
       period and the run ends after 110 (66 until the extracted GOC cell was seen to ring by 0.06 mV
       for some thirty periods after the step). reltol 1e-5, step T/50.
     - offset_ratio, the shift of conv_term's output over goc_term's, each the difference of two
       settled levels
   * - term_settle
     - The cell from kit clock buffers (sg13g2_buf_8 for each phase, sg13g2_inv_8 for its complement, driven
       at the edges above), vcmi and vcmo through 100 ohm with 20 pF at the cell, vamp at vcmi, voq at vcmo.
       vin sits at vcmo + 0.1 V for 16 periods and at vcmo - 0.1 V from the 17th, whose phase 2 is held
       30 ns longer; 16 periods later it returns to vcmo + 0.1 V in a second held period. reltol 1e-4, step
       T/200 (``benches/term/term_settle.py``).
     - settle_ns, the worse of the two steps (out rising from about 0.4 V, falling from about 0.8 V): the
       time from p2's rise until out stays within 0.1 % of the step around a line fitted over the last 8 ns
       of the held phase, which takes out the drift of the floating X
   * - term_charge
     - A copy of the cell's schematic with 0 V probes in series with the island side of each switch,
       zero input, 30 periods, reltol 1e-5, step T/200 (``benches/term/term_charge.py``)
     - charge per cycle on X and N, DC current out of X, and their output shift

A level is the mean of the last 8 reads, and has settled when it agrees with the mean of the 8
reads before it, within 150 uV at reltol 1e-4 and 15 uV for the GOC cell in the ratio run. The
simulator's own noise from period to period was 17 uV rms at reltol 1e-4 and 4 uV at 1e-5 in
zero-input runs at tt (scratch runs of four settings, 49 to 91 s each), and at 1e-4 the reads also
wander by up to 100 uV over ten periods. With a test of 100 uV, two of 86 offset runs failed at
106 and 109 uV with no drift left in them (one at 30 periods, one at 45), so the test is 150 uV,
3 % of the offset rows. The offsets from the four settings agreed within 0.02 mV.

The lengths and starts come from runs that missed. The dc point first came from two runs after the
tone run, each started by a new operating point, and at ss_cold that operating point failed, so the
three parts now share one run and one operating point. That operating point in turn failed at
ss_cold with C2 one unit short while out was held at vcmo, so it now holds only X and N. term_offset first ran 30
periods, and one of 40 mismatch samples had not settled (109 uV between the two groups of 8 reads),
because a mismatch sample starts up to 5 mV from its level and part of the approach is slow (about
0.9 per period near the end). It then ran 45 periods, and now 32, at which every one of the same 40
samples settles (95 uV at most) and the level lies within 90 uV of the one at 45 periods.

Rows on the extracted cell
--------------------------

signoff holds every termination row to goc_term's extracted netlist. The figures below are from
``.ci/run`` on a fresh clone of commit 21bfebe (its signoff run, ``build/signoff/goc_term``), with
the benches as described above. Where a figure comes from another run, the text names it.

.. list-table:: Rows on the extracted cell (21bfebe)
   :header-rows: 1
   :widths: 26 16 16 16 26

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - amp_settling (term_settle), at most 8 ns
     - 7.04
     - 12.15
     - 5.05
     - missed at ss_cold (pending)
   * - magnitude_error, at most 1 %
     - 1.06
     - 4.73
     - 1.20
     - missed at every corner (pending)
   * - output_offset_corners, -5 to 5 mV
     - +2.217
     - +1.949
     - +1.669
     - met
   * - supply_current, at most 2 mA
     - 1.059
     - 0.777
     - 1.502
     - met
   * - phase_error_fp (stretch), -0.1 to 0.1 deg
     - +0.065
     - -0.224
     - +0.014
     - missed at ss_cold
   * - output_offset_mc, 40 samples at tt
     - -5.33 to +8.10 mV at mean -+ 3 sigma
     -
     -
     - missed (pending)

Phase 2 settles at tt and ff_hot (term_settle, both edges): it leaves -0.014 and +0.020 % of the
step at the read instant at tt and +0.005 and +0.065 % at ff_hot. At ss_cold it leaves -0.69 and
-0.59 %, and there the output-domain CMOS switches set the settling. On goc_term's schematic at
ss_cold term_settle reads 9.60 and 10.18 ns with the drawn switches, and 4.12 and 3.62 ns with the
six output-domain pairs replaced by ideal 100 ohm switches on their main phase (a scratch copy of
the run folder of ``signoff sim signoff/goc_term.toml term_settle --schematic --corner ss_cold`` at
5b1b84c with the two pair subcircuits redefined). Those switches sit near threshold in the middle of
the output range at 1.14 V and -40 C (Output switch, below). The settling reading of
term_settle was checked at tt against a run at reltol 1e-5 and T/400: 12.278 and 12.350 ns at
reltol 1e-4 against 12.291 and 12.362 ns, on the amplifier before this design (commit cefd235).

At tt and ff_hot the magnitude error is flat from dc to f_g (-0.89 to -1.06 % at tt, -1.03 to
-1.20 % at ff_hot). Two causes stand there until a run separates them. One is incomplete settling
in phase 2. term_settle leaves under 0.07 % of the step at the read, but it judges the step against
a line fitted over the last 8 ns of a phase held 30 ns longer, so a tail slower than that is taken
as drift and not seen. The other is the array's couplings (X, N and the couplings above), of which
the model of the extraction by net holds 0.57 %. At ss_cold the dc point reads -2.26 % and the
tones -3.65 to -4.73 %, the unsettled phase 2 above.

The GOC cell's offset ratio (stretch) has no figure: at every corner the GOC cell's level after the
vamp step had not settled at the end of term_offset_ratio (31 to 55 uV between the last two groups
of 8 reads, against 15 uV). The fault integrating_cap_short can catch nothing on the extracted cell,
because the clean cell misses magnitude_error at every corner; the model of the extraction puts the
fault at 0.88 to 1.26 % against the clean cell's 0.57 %.

The fault's array is drawn without the trims of the clean array (its own wiring per unit spreads by
0.12 fF, 0.6 % of a unit, between C1 and Ch, from an extraction of that array alone), because the
trims are set for the clean array's placement, and one unit fewer of C2 moves every unit. The fault
therefore differs from the clean cell by more than its missing unit.

Four attempts on the extracted magnitude error are recorded, each at tt with term_response on
signoff's extraction (``signoff sim ... --corner tt``, scratch runs):

1. The plan's floor with the first redrawn array: 2.41 %. Its top plates' tracks shared rows with
   out and vin, and the array's own wiring differed per unit by up to 0.2 fF (C1/C2 +1.0 %).
2. The clearance between quiet and noisy drops in stacks: 3.35 % (the offset moved from +8.6 mV to
   -7.7 mV with the clocks' coupling onto N cut from 28.7 to 7.5 fF, and the gain error grew).
3. The array's own wiring equal per unit (trims), the signals above the references, and the drawn
   floor: 2.31 % (before the PTAT core of 2:48) and 2.33 % in CI.
4. pg_amp sized in the cell's phase-2 network (pg_amp's note, Loop bandwidth), so that phase 2
   settles at tt and ff_hot: 1.06 % in CI (21bfebe). The first three attempts were made with an
   amplifier that left about 1.1 % of the step unsettled at the read at tt.

Rows on the schematic
---------------------

``make term-schematic`` runs the benches on the schematic with ``signoff sim --schematic``, which
judges each row against the specification, and writes the tables below. They are the reference
for the extracted cell's figures above. Before goc_term was laid out they stood in for signoff's
rows, which signoff holds to a schematic only for a cell without a layout. The tables were made with
the benches as they were before they were shortened (Bench times and the CI budget).

.. include:: generated/goc_term_figures.rst

.. list-table:: Rows against the specification, on the schematic
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Limit
     - Status
   * - magnitude_error
     - at most 1 %
     - Met at tt and ff_hot. Missed at ss_cold (listed miss below).
   * - output_offset_corners
     - -5 to 5 mV
     - Met at every corner.
   * - output_offset_mc
     - mean -+ 3 sigma within -5 to 5 mV
     - Missed: +0.30 mV +- 3 x 1.71 mV reaches +5.43 mV (listed miss below).
   * - supply_current
     - at most 2 mA
     - Met at every corner.
   * - phase_error_fp (stretch)
     - -0.1 to 0.1 deg
     - Met at tt (-0.08 deg), missed at ss_cold (-0.63 deg, where phase 2 does not settle) and just
       missed at ff_hot (-0.11 deg).
   * - offset_ratio_conventional (stretch)
     - at least 50
     - Met at every corner, with the least margin at ss_cold.

Fault integrating_cap_short
---------------------------

``tests/faults/integrating_cap_short.patch`` draws C2 one unit short (48 units, Ch kept at 49). It is
a [[fault]] of ``signoff/goc_term.toml`` that must fail magnitude_error. signoff runs a fault on the
row's own item, which fails without the fault while goc_term has no layout, so it reports that the
fault can catch nothing and the fault has a 'tool:' pending row. ``make term-schematic`` runs
term_response on a patched copy of the sources instead (table above). The model puts the fault at
+1.41 to +1.70 % at f_g. On the schematic the clean cell's error at f_g is about -0.7 %, so the fault
reads 0.81 % at tt and 0.76 % at ff_hot and is not caught there. At ss_cold it fails the row, but so does
the clean cell. This is a listed miss.

Output switch (item 3 of the issue)
-----------------------------------

The plan gave the CMOS switch from C3 to out (s3o, wn 8 / wp 16 um) an R_on C of 1.33 ns at
ss_cold against the amplifier's 1.16 ns. We measured R_on of the output-domain pairs at 0.6 V (op
runs of the switch alone, 1 mV across it): 3.84 kohm for wn 8 / wp 16 and 1.92 kohm for wn 16 / wp 32
at ss_cold, and 534 and 267 ohm at tt. At ss_cold both devices sit near threshold in the middle of
the output range (NMOS Vgs 0.54 V with its body at vss, PMOS Vsg 0.6 V with its well at vdd).

The settling of out at the end of phase 2 was read at ss_cold from 30-period tone runs, with single
switches replaced by ideal ones in copies of the netlist (scratch runs):

.. list-table:: Remaining error of out at the read instant, ss_cold, largest phase-2 moves
   :header-rows: 1
   :widths: 50 25 25

   * - Variant
     - Tail, per ns
     - Remaining, % of the move
   * - as drawn
     - 0.58 to 0.65
     - 2 to 4
   * - s3o ideal (100 ohm)
     - 0.59
     - 2.3 to 3.8
   * - s3o three times wider (wn 24 / wp 48 um)
     - 0.59
     - similar, c3o - out 0.3 mV at the read
   * - every output-domain switch three times wider
     - 0.58
     - 2 to 4
   * - input switches s1i and sqi ideal
     - 0.23 to 0.42
     - 0.02 to 0.25
   * - every output-domain switch ideal at 100 ohm
     - 0.37
     - 0.09 to 0.17
   * - every output-domain switch ideal at 300, 600 and 1200 ohm
     - 0.42, 0.47, 0.56
     - 0.3, 0.7 to 0.9, 2.2 to 3.2

``benches/checks/output_switch.py`` runs s3o in four sizes and as an ideal switch on a copy of a
signoff run folder of term_response at ss_cold (30-period tone runs, a run with phase 2 held 30 ns
longer for the final value, probe sources on s3o's terminals, and the whole deck). The figures below
came from ``python3 benches/checks/output_switch.py FOLDER TARGET --full 4/8 8/16 16/32 32/64 ideal``
on a run at fca1201, whose deck then ran its dc points as separate runs; the script now reads the
deck's one run.

.. list-table:: s3o at ss_cold (periods 22 and 27, the largest rise and fall)
   :header-rows: 1
   :widths: 12 16 12 16 16 14 14

   * - wn / wp, um
     - R_on at 0.6 V
     - Tail tau, ns
     - Error at the read, rise and fall
     - C on out, closed / open
     - Charge onto out at opening
     - Worst \|H\| error
   * - 4 / 8
     - 7.68 kohm
     - 2.19
     - -0.55 and -0.55 mV
     - 43 / 21 fF
     - +0.116 fC
     - 2.28 %
   * - 8 / 16
     - 3.84 kohm
     - 2.47 / 1.70
     - -0.72 and +0.37 mV
     - 86 / 43 fF
     - +0.201 fC
     - 3.86 %
   * - 16 / 32
     - 1.92 kohm
     - 2.82 / 2.05
     - -0.91 and +0.72 mV
     - 171 / 85 fF
     - +0.350 fC
     - 4.64 %
   * - 32 / 64
     - 0.96 kohm
     - 3.02 / 2.20
     - -1.11 and +1.09 mV
     - 343 / 171 fF
     - +0.574 fC
     - 5.65 %
   * - ideal
     - 0
     - 2.70 / 1.88
     - -0.86 and +0.59 mV
     - 0
     - +0.045 fC
     - 4.41 %

The output switch does not set the settling at ss_cold: the tail stays with an ideal switch, and a
wider switch only adds load on out (6 % of the 1.4 pF of phase 2 at 8 / 16 um) and charge. The input
switches do, and they would need about 300 ohm at 0.6 V, thirteen times wider than now, which the
area row cannot hold. Extra charge pushed onto out at s3o's opening moves the next read by about
2 uV/fC, so its own charge never reaches a reading. 4 / 8 um reads a lower error at ss_cold because
C3 is left about 3 mV short at the read, which offsets the amplifier's shortfall at this one corner,
and it still misses the row; at tt it read 0.67 % against 0.73 %. s3o therefore stays at
wn 8 / wp 16 um, the size of the other C3 and Cq switches.

Charge and current at X
-----------------------

term_charge integrates each probe current over the opening edge (0.1 ns before to 1.5 ns after) in
the last period and checks it against the period before. The table of figures above gives, per
corner, the charge that s2x leaves on X for phase 2, that s2n leaves on C2's plate (which joins X in
phase 1), the sum on N's island, the DC current out of X, and their output shifts by the plan's
sensitivities (10, 3 and 3 mV/fC, 0.12 mV/nA), each counted with the sign of its charge.

- The X switch leaves 0.001 to 0.007 fC on X for phase 2, inside the plan's 0.1 fC. A run at
  reltol 1e-6 and a step of T/1000 read -0.0002 fC, so this figure is below what the solver resolves.
  By hand, s2x's channel holds about 4.9 fC (W L Cox of 9.1 fF with Cox 17.5 fF/um2 from TOXO, and
  0.54 V over threshold from an op run), so its dummies cancel all but a small fraction.
- s2n (27 um) leaves 1.3 to 2.6 fC on C2's plate, about 10 % of its channel charge, because N has
  almost no capacitance of its own when the five N switches open together. This misses the
  0.1 fC budget by thirteen to twenty-six times, and is a listed miss.
- The N island collects -1.1 to -2.7 fC, mostly from shr.
- The two large terms nearly cancel. Their signed sum with the smaller terms reads +0.61, +0.87 and
  +0.02 mV at tt, ss_cold and ff_hot against term_offset's +0.76, +0.28 and +1.35 mV.
  The plan's sensitivities are magnitudes. The z-domain model gives -7.2 mV/fC for charge on X in
  phase 2 and -3.1 mV/fC on N (a small capacitor whose far plate steps between the phases), so the
  signs of the table's shifts are a convention, not the output's polarity. The agreement of the
  sum with term_offset is therefore a comparison of sizes only.
- The DC current out of X reads -0.9 to -3.2 nA. The current that leaves X through the amplifier
  and the current that returns through s2x differ by up to 1.1 nA in a settled run, and three
  solver settings at tt gave -1.47, -1.15 and -0.68 nA, so this figure is good to about a factor of
  two. Its shift is 0.1 to 0.4 mV.

Second calculations
-------------------

``python -m cistermcells.design.term_checks`` compares the figures at tt with calculations that do
not use the benches: the z-domain model at the gain that amp_gain measures at the same corner, for
the response at f_p; equation (16) at that gain for the GOC cell's output shift per volt of vamp;
both cells' models for the offset ratio; and pg_amp's own supply current from amp_gain for idd.
``tests/test_term_reports.py`` holds each comparison just either side of its tolerance and shows that
a factor of two or a response of the wrong sense fails.

.. include:: generated/goc_term_checks.rst

The GOC cell moves 1.78 times as much as equation (16) says at tt, and the offset ratio is
correspondingly 64.6 against the model's 103.7. Equation (16) takes the offset as a voltage at
the amplifier's input only, while moving vamp also moves X and N, and the switches' charge changes
with the level. Both comparisons are held to 25 %, and both miss it; they are listed misses, and
``tests/test_term_reports.py`` keeps them as two expected failures with these figures. An earlier
commit of this issue widened the two tolerances to a factor of 1.8 after the figures were seen; that
was a loosened bound, and the 25 % set before the runs is back.

Bench times and the CI budget
-----------------------------

signoff gives every corner and every mismatch sample of a bench one ngspice run on one core, and
runs as many at once as it has cores (``-j``, by default every core the process may use, so two on
the 2-core CI machine). Rows of one bench at one corner share a run. magnitude_error, supply_current
and phase_error_fp take one term_response run a corner, and output_offset_corners and
output_offset_mc take three corner runs and 40 sample runs of term_offset. The fault
integrating_cap_short simulates magnitude_error alone, in three more term_response runs. Once
goc_term is laid out, CI therefore runs 6 term_response, 43 term_offset and 3 term_offset_ratio runs
on the extracted cell. CI does not run them yet, because signoff measures their rows only on the
extracted cell. ``.ci/run`` on a fresh clone of commit da2ee61 took 398 s here with the eight cores
(install 6, build 1, tests 171, signoff 220, parasitics 0).

Two benches were shortened by count. term_offset_ratio is unchanged.

.. list-table:: Bench lengths
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Before
     - Now
   * - term_response
     - 100 periods of tones (36 discarded, 64 fitted), then two dc levels of 45 periods, 190 periods
     - 85 periods of tones (28 discarded, 57 fitted), then two dc levels of 30 periods that each open
       with 3 boosted periods, 145 periods
   * - term_offset
     - 45 periods
     - 32 periods

Each dc level of term_response opens with three periods in which the input lies beyond the level by
0.774 times the step from the previous level (0.1774 V above vcmo, then 0.2548 V below it). For a
first-order response with a pole of 0.7585 per period, which the present bench's dc steps show at
every corner (0.7584 to 0.7588), this puts the output on its level at the end of the three periods.
Without it the output needs about 30 periods to come within 100 uV. The tones stop after 85
periods because their response crosses vcmo there (within 0.3 mV at every corner), so the first
boost starts from vcmo. The tones themselves are unchanged, and the first 85 periods of the new
run are those of the old one, so the new tone figures equal the old run's read over periods 28 to
84 (equal to four digits in the runs below). A fit over fewer periods moves the figures by the
simulator's noise from read to read (about 17 uV rms at reltol 1e-4). Over 37 periods this moved
the magnitude error at ff_hot by 0.050 %, and a discard of 24 periods moved the phase at f_p by
0.02 to 0.03 deg.

The runs below were made on the schematic with ``signoff sim signoff/goc_term.toml BENCH
--schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3`` at commit 597e5b7 (before) and 0d7eebe
(term_response now), and for term_response's fault in a copy of 0d7eebe with
``tests/faults/integrating_cap_short.patch`` applied. The 40 samples of term_offset came from
``--samples 40`` at 597e5b7, samples 10 to 40 as the same decks run by ngspice directly. Three runs
were kept going at once on the eight-core machine, which other work loaded to between 5 and 14, so
each minute figure is one core's time or more.

.. list-table:: term_response before and now
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - magnitude_error, %
     - phase_error_fp, deg
     - supply_current, mA
     - dc point, %
     - largest settle difference, uV
     - minutes
   * - tt
     - 0.7387, now 0.7541
     - -0.0785, now -0.0756
     - 0.63491, now 0.63494
     - -0.6023, now -0.6040
     - 54, now 11
     - 9.05, now 6.35
   * - ss_cold
     - 3.8639, now 4.3236
     - -0.6323, now -0.3308
     - 0.46563, now 0.46566
     - -2.1674, now -2.1732
     - 34, now 24
     - 9.39, now 6.63
   * - ff_hot
     - 0.7775, now 0.7667
     - -0.1086, now -0.1095
     - 0.90199, now 0.90203
     - -0.4948, now -0.4962
     - 39, now 24
     - 10.12, now 6.81

At tt and ff_hot the figures moved by at most 0.016 % and 0.003 deg. At ss_cold the old bench is not
steady itself. Its own run read over periods 28 to 91, 30 to 93, 32 to 95 and 36 to 99 gives 4.21,
4.11, 4.03 and 3.86 % and -0.39, -0.55, -0.63 and -0.63 deg, because the tone response at ss_cold
still drifts (its fitted dc level moves by about 0.6 mV from period 16 to period 100), so the new figures lie
within the old bench's own spread. magnitude_error and phase_error_fp miss at ss_cold either way.
With the fault the new bench reads 0.819, 4.052 and 0.772 % at tt, ss_cold and ff_hot (5.2 to 5.6
minutes) and its dc levels settle within 85 uV, although C2's missing unit moves the pole and leaves
up to 5.2 mV after the boost. The old bench was not run with the fault here.

term_offset's first 32 periods are those of the old run too, so the old runs read over their first
32 periods give the new figures, and the new corner runs at commit f61fd94 read the same to the
last digit printed (0.77687, 0.24173 and 1.3281 mV). The level at 32 periods differs from the one
at 45 by no more than the old bench's own noise. Read over 40, 36, 34, 32 and 30 periods, the 40
samples move by at most 60, 107, 99, 90 and 91 uV (rms 23 to 40 uV) without a trend, and the largest
settle difference is 74, 99, 71, 95 and 109 uV against 106 uV at 45 periods and the test's 150 uV.

.. list-table:: term_offset before and now
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 45 periods
     - 32 periods
     - Difference
   * - output_offset_corners at tt, mV
     - +0.760
     - +0.777
     - +17 uV
   * - at ss_cold, mV
     - +0.275
     - +0.242
     - -33 uV
   * - at ff_hot, mV
     - +1.347
     - +1.328
     - -19 uV
   * - output_offset_mc, mean of 40 samples, mV
     - +0.301
     - +0.302
     - +1 uV
   * - sigma, mV
     - 1.711
     - 1.718
     - +7 uV
   * - mean + 3 sigma, mV
     - +5.435
     - +5.456
     - +21 uV
   * - least and greatest sample, mV
     - -4.786, +4.177
     - -4.804, +4.210
     - -18 uV, +33 uV
   * - largest difference of one sample
     - 
     - 
     - 90 uV (rms 39 uV)
   * - largest settle difference, uV
     - 106
     - 95
     - none of 40 over 150

Tried and dropped, each against the same runs before:

- trtol 20 in term_offset ran in about 0.6 of the time, but read the mismatch samples 0.14 mV low on
  average (0.31 mV at most, 12 samples), and trtol 40 read 0.2 mV low at tt with no further saving.
  In term_response it saved nothing and moved the response at f_p by 0.16 %.
- A step of T/50 in term_response moved the magnitude error by -0.09 % at tt and +0.07 % at ff_hot
  against the same bench at T/100.
- A first part of 12 periods at reltol 1e-3, whose end state started the offset run, left the start
  ten times nearer its level, but X kept the 0.12 mV bias of reltol 1e-3, which left a slow tail and
  a level 70 uV low in the sample tried.
- ngspice's trap method in term_offset took 0.82 of the time a period but read one of three runs
  0.12 mV low.
- A vamp step in term_offset_ratio boosted to 2.36 times for two periods settled both cells in 24
  periods instead of 36, but left the GOC cell's level drifting (its two groups of reads 14 uV apart,
  against the test's 15 uV), so the ratio read 1.4 to 2.4 % high at tt. reltol 2e-5 there read 7 %
  high at tt and left ff_hot unsettled.

With the machine quiet (load 2 to 10), the present and the new term_response ran side by side at
tt in 7.02 and 5.50 minutes, and term_offset in 1.35 to 1.44 and 0.97 to 1.06 minutes (``ngspice
-b`` on the decks that signoff wrote, one core each). With ss_cold and ff_hot about 5 % slower
than tt, as in the loaded runs above, and term_offset_ratio at 8.2 minutes as before, the CI set
costs:

.. list-table:: Minutes of one core for CI's runs, on the schematic
   :header-rows: 1
   :widths: 30 10 20 20

   * - Bench
     - Runs
     - Before
     - Now
   * - term_response, with the fault's three
     - 6
     - 44
     - 35
   * - term_offset, corners and samples
     - 43
     - 60
     - 43
   * - term_offset_ratio
     - 3
     - 25
     - 25
   * - All
     - 52
     - 129
     - 103

On two cores that is about 52 minutes of simulation instead of 65, and at 1.3 times on the extracted
cell 67 minutes, which with the 15 minutes of the rest of CI still misses the 60-minute budget. The aim
of 70 minutes of one core is not met. What remains is mostly term_offset's 43 runs, whose start
from X at vcmi leaves a mismatch sample up to 5 mV from its level, and term_offset_ratio, which
keeps reltol 1e-5 and its 66 periods.

Listed misses
-------------

- magnitude_error at ss_cold: 3.86 % against 1 % (3.54 % with the C2 fault). The output-domain input switches leave phase 2
  unsettled at 1.14 V and -40 C. Attempts: three times wider output-domain switches (no gain at
  ss_cold, 1.0 % at tt); s3o alone three times wider (no gain); the PMOS wells of those switches on
  vcmo (op run only, R_on at 0.6 V falls from 3.84 to 1.26 kohm, far from the 300 ohm needed).
- The fault integrating_cap_short is not caught at tt and ff_hot (about 0.8 %). The clean cell's
  error is about -0.7 % from dc to f_g at tt. Runs with groups of switches made ideal put about
  0.3 % of it on the C2 and Ch switches (s2n, shn, shr), about 0.1 % on the output-domain switches
  and about 0.3 % on the amplifier, which reads the same gain (102.6) in both phases. A larger X
  switch made it worse (0.78 % at w 9 um, 0.91 % at w 18 um). The amplifier's share matches the
  change of the base current at X with the output (about 2 nA for 0.1 V of out, from the pair's gm and beta), which the
  replica does not cancel.
- Charge left by s2n on C2's plate: 1.3 to 2.6 fC against the plan's 0.1 fC.
- output_offset_mc: the 40 samples at tt give +0.30 mV mean and 1.71 mV sigma, so mean + 3 sigma
  is +5.43 mV against 5 mV. The samples spread from -4.79 to +4.18 mV while the corners read under
  1.4 mV, so mismatch of the switches' charge, most of it from the 27 um switches on C2 and Ch that
  leave 1 to 3 fC each, is the likely cause. No attempt was made in this issue.
- phase_error_fp (stretch) misses at ss_cold (-0.63 deg, for the same reason as the magnitude) and
  at ff_hot (-0.11 deg).
- The GOC cell's offset gain is 1.78 times equation (16), and the offset ratio 0.624 times the
  models' 103.7, against the 25 % that their second calculations allow (two expected failures in
  ``tests/test_term_reports.py``). No model of the switches' charge against the level of X and N
  was tried.
- Bench times past the CI budget (above): on the extracted cell, term_response took 7.0 to 7.2
  minutes and term_offset 1.1 to 1.7 minutes a run (58 core-minutes for its 43 runs), with eight runs
  at once in the CI run of c5b11ff, and term_offset_ratio more than 20 minutes a corner at 110
  periods. On two cores the termination runs alone come to over 90 minutes against the 60 of all CI.
  term_settle adds three runs of 10 to 11 minutes each and term_response took 17 minutes a corner in
  the CI run of 21bfebe, with eight runs at once and ``make crossings`` sharing the machine.
- amp_settling at ss_cold: 12.15 ns against 8 ns, set by the output-domain CMOS switches (Rows on
  the extracted cell). Three sizings of pg_amp were tried there (11.86, 12.86 and 12.15 ns).
- magnitude_error on the extracted cell: 1.06 %, 4.73 % and 1.20 % (Rows on the extracted cell,
  four attempts there). At tt and ff_hot incomplete settling in phase 2 and the array's couplings
  both stand as causes until a run separates them (the model of the extraction holds 0.57 %). At
  ss_cold phase 2 does not settle.
- output_offset_mc on the extracted cell: -5.33 to +8.10 mV. No attempt was made.
- offset_ratio_conventional (stretch) unmeasured on the extracted cell, the GOC cell ringing after
  the vamp step, and its offset gain 10 times that of the schematic.
- The fault's array is drawn untrimmed (above).
- The area row: 99,294 um2 against 50,000 (Layout, three attempts).
- C_X is 121.8 fF against the plan's 20 fF, and the array's X wiring 43.8 fF (Layout).
- The corner crossings of the cells are not run (brief:crossings:corner_crossings). At one of them
  (ff, bcs, 125 C, 1.14 V) goc_term already misses output offset at zero input, +7.41 mV with its
  references through 100 ohm and 20 pF and kit-buffered clocks (Circuits, scratch runs). It holds
  with ideal clocks and references.
