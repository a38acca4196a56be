Design review
=============

The plan for goc_term and its precise-gain amplifier pg_amp was checked for faults
before any block was designed. Three reviews of the first plan, each looking for one kind of
failure, found ten faults (R1 to R10). The plan was corrected for each of them and no limit
was eased. One binding row was added to the specification (amp_dc_gain_mc). A second reading
of the corrected plan raised three more cases (S1 to S3). We ran each of them as a short
single-block simulation or worked it by calculation, and all three hold.

This page keeps, for every case, the failing case, its severity, the fix or the reason for
none, and the test or run in this repository that covers it. Where that test does not exist
yet, the entry says so and names the row of ``signoff/pending`` that holds it.

State of the repository
-----------------------

The primitive library is complete at first sizes: the HBT pair, the load string, four MOS
mirrors, six switch pairs and the termination's capacitor array, with the layout check of their
rings and dummies, an antenna check, the parasitics report of the array and the CI script
(``doc/library.rst``). The capacitor sizing, the z-domain model, the behavioural bench of both cells and the
measurement code of the signoff benches exist (``doc/termination_design.rst``). There is no
amplifier, termination cell, signoff bench or planted fault yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - ``hbt_pair_u2_r2_d1``
     - npn13G2 input array of pg_amp. Two Nx = 1 instances on each side of the pair (42.5 uA
       each at the planned 85 uA tail), a replica of two instances, one dummy at each end and
       a ptap ring.
   * - ``resistor_string_series12_w1_l19_d1``
     - Load string of pg_amp. Twelve rppd segments (w = 1 um, l = 19 um) in series.
   * - MOS mirrors, switch pairs, ``cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49_xc2_xch``
     - The tail, fold, NMOS cascode and base-current mirrors, the PMOS switches of the vcmi
       domain and the CMOS switches of the output domain, and the termination's array of
       20.016 fF units (C1 32, Cq 16, C3 16, C2 49, Ch 49). Sizes and figures in
       ``doc/library.rst``.
   * - ``cistermcells/checks/rings.py``, ``cistermcells/checks/antenna.py``
     - Guard-ring and dummy layout check of every family, with its failing cases in
       ``tests/test_ring_check.py``; the kit's antenna deck on every layout, with its failing
       case in ``tests/test_antenna_check.py``.
   * - ``cistermcells/checks/array_parasitics.py``
     - Each plate's wiring capacitance of the array, read from signoff's extraction
       (``make parasitics``), with ``tests/test_array_parasitics.py``.
   * - ``.ci/run``
     - Prints the elapsed seconds of each step (install, build, tests, signoff, parasitics) and
       the total.
   * - ``benches/checks/``
     - The decks of cases S1 and S2 below.
   * - ``cistermcells/design``, ``cistermcells/measure``
     - POG sizing, closed forms of the reference paper, the z-domain model and its reports, and
       the measurement code of the termination's benches, with ``tests/test_design.py``,
       ``tests/test_behavioural.py`` and ``tests/test_measure.py``.
   * - ``benches/behavioural/term_cells.cir``
     - Behavioural GOC and conventional cells (ideal switches, ideal gain-A amplifier).

Findings of the first review
----------------------------

Severity follows the review's own scale (blocks the design, costs a specification row, costs
margin, minor).

.. list-table::
   :header-rows: 1
   :widths: 4 16 20 8 22 30

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run in this repository
   * - R1
     - The npn13G2 base current drains X, and X has no DC path.
     - At tt, 100 uA and beta 800 the base current of 125 nA puts about 62 mV on the output
       with 5 fF units (limit 5 mV). The output ramps during phase 2, so amp_settle would
       read the end of its window and the offset ratio would read about 1.1.
     - Blocks the design
     - A replica npn13G2 at the pair's current, whose base current a PMOS mirror returns to X
       within 5 %. Units of 20 fF. A charge budget for X and N. amp_settle keeps X floating on
       Ch, and the ratio bench subtracts two runs.
     - Cancellation built in pg_amp (``doc/pg_amp.rst``): a replica at the pair's current, a
       PMOS mirror whose input is held at vcmi by a loop (case S1) and copies into X and vamp.
       The residual bench amp_xcurrent (goal of -5 to 5 %, stretch row amp_x_residual) reads
       -0.73, -0.27 and -1.57 % at tt, ss_cold and ff_hot on the extracted netlist (signoff
       run at faf2435). amp_settle keeps X floating on Ch. The offset rows are met on goc_term's
       schematic and stay pending until its layout (``doc/goc_term.rst``), and the crossing
       of ff with hbt wcs at 125 C for brief:crossings:corner_crossings.
   * - R2
     - The CI time for benches does not close.
     - 55 bench runs of 60 to 73 s each make 33 minutes of benches and about 68 minutes of CI
       against the 60-minute budget.
     - Blocks the design
     - A short offset bench, bench lengths set from timed runs on the first extracted
       netlist, 10 minutes of slack.
     - In part. ``.ci/run`` prints the time of each step. pg_amp's benches were timed on its
       extracted netlist in the signoff run at faf2435: 16.9 minutes of one core in all, 11.2 of
       them for the 40 mismatch samples (table in ``doc/pg_amp.rst``). goc_term's benches were
       timed on its schematic (``doc/goc_term.rst``) and project past the budget once they run in
       CI, so the next issue shortens them by count on the extracted netlist.
   * - R3
     - Forty periods cannot measure the magnitude error.
     - The cell's pole is 0.758 per period. A fit over periods 20 to 40 reads 1.01 % on a cell
       whose true error is 0.04 %.
     - Costs a row (magnitude_error and the C2 fault)
     - About 100 periods, the first 36 discarded and 64 samples fitted.
     - Measurement built and checked on the behavioural bench. ``cistermcells.measure.response``
       fits 64 end-of-phase-2 samples after 36 discarded periods, and on
       ``benches/behavioural/term_cells.cir`` it agrees with the z-domain model within 0.001 %
       (``tests/test_behavioural.py``, limit 0.02 %). term_response runs it on goc_term's schematic
       (``doc/goc_term.rst``, ``make term-schematic``), and signoff runs it on the extracted cell,
       where the row misses (goc_term:spec:magnitude_error, ``doc/goc_term.rst``). term_response
       now fits 57 samples after 28 discarded periods, over a run in which the tones are unchanged.
   * - R4
     - The dc point of term_response reads the output offset.
     - A 30 mV dc input with 5 mV of output offset gives 8.3 % error at dc on a good cell.
     - Costs a row
     - The dc gain is taken from two settled runs at +Vdc and -Vdc.
     - Measurement built. In the behavioural runs with vamp at vcmi and 10 mV above, the dc
       gain from the +50 mV and -50 mV runs is the same to 1e-6 in both cells
       (``test_dc_gain_ignores_the_amplifier_offset``). term_response takes its dc point from two
       settled levels at vcmo + 0.1 V and - 0.1 V of one run, on the extracted cell in signoff
       (``doc/goc_term.rst``).
   * - R5
     - The capacitance at X is left out of the POG sizing.
     - With 5 fF units, 80 fF at X costs 0.98 % on a clean cell and hides the C2 fault
       (0.53 %).
     - Costs margin, and beyond 75 fF a row and a fault
     - C_X kept under 20 fF by layout, 20 fF units, and a sizing model that takes the
       extracted C_X and C_N.
     - Model built. ``python -m cistermcells.design.report`` takes C_X and C_N and gives the
       magnitude error over A = 92 to 108 for the nominal sizing and for C2 one unit short
       (tables in ``doc/termination_design.rst``). It reproduces this failing case (0.975 % and
       0.530 % at 5 fF units) and gives 0.33 % and 1.19 % at 20 fF units and 80 fF. ``make doc``
       reads C_X and C_N from goc_term's extraction: C_X is 122 fF (84 fF of pieces, the rest
       goc_term's own tracks) and the model's margins by net give 0.57 % for the clean cell and
       0.88 % at least for the C2 fault (``doc/goc_term.rst``, Layout). The fault is the
       [[fault]] integrating_cap_short; on the schematic it reads about 0.8 % at tt and ff_hot and is
       not caught there, and on the extracted cell the clean cell misses the row itself
       (goc_term:faults:integrating_cap_short, ``doc/goc_term.rst``). Run S1 gives the share of one mirror output device
       (0.19 to 11.8 fF). The array's share is read by the parasitics report
       (``python -m cistermcells.checks.array_parasitics``, ``make parasitics``) from
       signoff's extraction. In the signoff run of 2026-12-23 the top plates of C2 and Ch carried
       88.3 fF (50.9 fF to sub, 37.5 fF to the other plates). The redrawn array carries 43.8 fF,
       still over the 20 fF, and the array's note in ``doc/library.rst`` shows that about 40 fF is
       the floor of its layout family; the test that asks for 20 fF stays a listed miss
       (``test_term_array_x_wiring_within_budget``).
   * - R6
     - The fold current is below the largest collector current.
     - Fold 150 uA against a fully steered collector at 200 uA. Falling steps above 126 mV
       starve the fold, the HBT saturates and draws about 10 fC from X (about 0.1 V of error).
     - Costs margin
     - Each fold source carries at least twice the tail current.
     - Each fold source carries 2.2 times its side's tail current by unit counts
       (``tests/test_pg_amp.py``). amp_settle applies 0.1 V steps from 0.4 and 0.8 V (case
       S3) and meets amp_settling at every corner. Its fold-node figure reads a fold node 138
       to 169 mV below its base during the falling step, from X's own kick rather than from
       starvation; that check is a listed miss (``doc/pg_amp.rst``).
   * - R7
     - The gain budget does not close over corners and mismatch.
     - At ss_cold the tail mirror at 0.928 of its tt current and r_e = 40 ohm give 0.954 of
       the tt gain. A 1:8 PTAT core with the kit's 10 % area sigma per npn13G2 gives 2 % gain
       sigma (6 % at 3 sigma).
     - Costs margin
     - Tail mirror cascoded or referenced at the emitter voltage, r_e counted in the gain,
       PTAT ratio of 24 or more, and the binding row amp_dc_gain_mc.
     - pg_amp's tail reference is held at the emitters' common mode by an error amplifier, the
       PTAT core is 1:24, and the gain budget counts r_e (``make doc-amp``,
       ``doc/generated/pg_amp_budget.rst``). amp_dc_gain (97.5 to 100.3) and amp_dc_gain_mc
       (93.6 to 107.0 over 40 samples) are met on the extracted netlist (signoff run at
       faf2435).
   * - R8
     - The planted load fault may not leave the gain window.
     - A design at A = 98 with R_L 10 % long and R_o = 20 R_L reads 107.3, inside the
       108 limit, so the fault passes.
     - Costs margin (fault coverage)
     - Typical gain centred at 100 and R_L planted 25 % long, which moves A by a factor of at
       least 1.2 (above 108/92 = 1.174).
     - The typical gain is 100.3 at tt. The [[fault]] amp_load_missized draws R_L of 10
       segments instead of 8; it reads 108.9 to 116.6 and fails amp_dc_gain in signoff's
       faults check (CI run of 21bfebe), with 0.9 V/V to spare at ff_hot.
   * - R9
     - The phase-2 feedback factor and load were misstated.
     - The feedback factor is 0.52 to 0.58, not 0.37. With poles at 3 x 370 MHz the phase
       margin is 48 degrees.
     - Costs margin
     - Feedback factor 0.55 and 0.7 pF of load at 20 fF units, at least 60 degrees of phase
       margin in the cell's own phase-2 network.
     - amp_settle runs in the cell's phase-2 network at 20 fF units and meets amp_settling
       (4.8, 5.3 and 7.9 ns). The loop-gain bench amp_loop breaks that network at X and reads
       72.0, 73.7 and 65.4 degrees at tt, ss_cold and ff_hot (goal of at least 60, signoff run
       at faf2435).
   * - R10
     - A 1 % test of equation (13) has no slack.
     - The first-order form gives 0.0405 % and 0.0475 % against the printed 0.0401 % and
       0.0471 % (Radev and Ivanov, section 2, equation (13)).
     - Minor
     - The test compares within 2 %.
     - ``test_equation_13_within_two_percent`` in ``tests/test_design.py`` (1.0 % and 0.9 %
       off). The exact difference from the z-domain model is 0.0396 % and 0.0464 %. The cell's
       own error on the schematic is about -0.7 % at tt (``doc/goc_term.rst``), far above this
       difference.

Findings at later reviews
-------------------------

One reviewer each time read and ran the landed design. Each finding has its failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 8 22 28

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run in this repository
   * - L1
     - Base-current cancellation fails hot with low-beta HBTs, and pg_amp's settling and gain
       follow.
     - pg_amp extracted at ss, 1.14 V, 125 C, wcs: X residual +26.6 % (379 nA of base current,
       101 nA net, about 12 mV at the cell's output). ff with hbt wcs at 125 C: +23.4 % and a
       gain of 91.98. fs at 125 C: settling 9.11 ns. The settling bench finds a 0.25 mV/ns drift
       where the residual is large.
     - Costs the offset rows at crossings
     - The loop that holds the replica's base had a diode load and a tail of 1.2 uA, which ran
       out when four times the base current passed 1.2 uA, and its offset grew with the base
       current. It now works into an active load with a series zero, so the mirror carries any
       base current (``doc/pg_amp.rst``). The output mirror and the fold cascodes were resized
       for settling at hot crossings.
     - The crossings table ``doc/generated/pg_amp_crossings.rst`` (``make crossings``), the
       stretch rows and goals amp_x_residual_hot, amp_settling_hot and amp_dc_gain_low_supply
       in ``signoff/goc_term.toml``, and the hand figure of ``cistermcells.design.cancellation``
       (``tests/test_cancellation.py``). Settling at ff and fs with 1.14 V at 125 C still
       misses (``doc/pg_amp.rst``, Corner crossings).
   * - L2
     - R5's 75 fF threshold was computed for 5 fF units.
     - At 20 fF units the model keeps the C2 fault above 1 % up to about 145 fF at X. The
       landed parts put about 110 fF there (array wiring 88 fF, amplifier 21 fF), where the
       fault is caught by only 0.11 %.
     - Costs fault margin
     - The plan's 20 fF budget for X stands, and the array is redrawn.
     - Built in part. The array was redrawn (88.3 to 43.8 fF on its X plates) and goc_term is
       laid out, with C_X at 122 fF in its extraction. ``test_term_array_x_wiring_within_budget``
       stays a listed miss (``doc/goc_term.rst``, Layout).
   * - L3
     - The parts do not fit the area row as drawn.
     - pg_amp was 40,925 um2 at 56 % fill, the array 11,114 um2 against the plan's 6,000, and
       the parts' boxes summed to about 37,000 um2 of the 50,000 um2 row.
     - Blocks the area row
     - Floorplan first, pg_amp recomposed and the array redrawn.
     - Built and missed (goc_term:spec:area). The composer stacks cells and places a block on a
       shelf, pg_amp was restacked and the array redrawn (9,210 um2). With the faster amplifier of
       L4, pg_amp is 63,098 um2 and goc_term 99,294 um2; three attempts are recorded in
       ``doc/goc_term.rst`` (Layout).
   * - L4
     - Phase 2 does not settle in the extracted cell.
     - goc_term extracted, before the fix: phase 2 settled in 9.6 to 17 ns against 8.
     - Costs magnitude_error
     - pg_amp sized in the cell's network, 1.75 times the current.
     - term_settle (amp_settling). ss_cold misses, set by the output-domain switches.
   * - L5
     - No reference drive was given, and the amplifier range and magnitude cause were overstated.
     - Extracted goc_term, references through 100 ohm undecoupled: -11.49 mV offset at ff_hot.
     - Misleads users
     - Notes corrected.
     - Scratch runs named in the notes.
   * - L6
     - The base-current loop oscillated by itself.
     - pg_amp of 003c019 extracted, ff, bcs, -40 C: br swings 236 to 265 mV after a 5 fC kick.
     - Costs offset
     - Gone since 5b1b84c, cure not isolated.
     - amp_base_loop (amp_base_loop_cold).

Cases of the second reading
---------------------------

The three cases were raised by reading the corrected plan and the specification. Each
concerns a part that is not built yet, so each was checked on the smallest piece that shows
it. The rules that follow from them are in ``doc/amplifier_requirements.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 26 30 20

   * - No.
     - Case
     - What was run
     - What it showed
     - Where it stands
   * - S1
     - A diode-connected PMOS on the replica's base leaves the replica's tail without
       headroom at ss_cold, and the base-current cancellation is lost.
     - Run S1. One diode-connected sg13_lv_pmos at 60 nA in six sizes, the 1:1 mirror output
       at X, and the two-instance replica at 85 uA, at ss_cold and at tt.
     - Holds. Every size needs 374 to 538 mV of Vsg at ss_cold, against 149 mV left above the
       replica. The mirror output device adds 0.19 to 11.8 fF at X over these sizes.
     - Built. The mirror's input device supplies the replica's base and is not diode-connected
       (``tests/test_pg_amp.py``); an npn13G2 pair holds the base at vcmi. The rows that S1
       added are in the headroom table at ss_cold (``doc/generated/pg_amp_headroom.rst``).
   * - S2
     - A continuous input tone makes the output lag, which adds a magnitude error at f_g that
       can hide a real miss.
     - Run S2. Behavioural switch table of the plan with a single-pole 1.6 mS amplifier of
       gain 100, one cell driven by a continuous tone and one by a tone held through phase 2.
     - Holds. The continuous tone reads +1.71 % at f_g and -0.74 degrees at f_p, the held
       tone +0.03 % and +0.02 degrees. A cell that is really -1.46 % reads +0.22 % with the
       continuous tone.
     - Rule in the bench section of the requirements. The behavioural bench
       ``benches/behavioural/term_cells.cir`` and the response measurement use held tones, and
       the held readings of run S2 agree with the z-domain model to their two printed decimals. The row
       itself is measured by term_response with held tones on goc_term's schematic
       (``doc/goc_term.rst``) and stays pending until the layout (goc_term:spec:magnitude_error).
   * - S3
     - No signal range is set, and an input driven over the switch range clips the output.
     - Calculation only.
     - Holds. A 0.2 V input excursion asks for 0.2 to 1.0 V at the output against the
       plan's amplifier range of 0.35 to 0.85 V. The gain that pg_amp holds over 0.4 to 0.8 V is in
       the requirements (Signal ranges).
     - Built. term_response drives vin within vcmo +- 0.1 V (four 25 mV tones, dc points at +- 0.1 V),
       so out stays within 0.4 to 0.8 V (``doc/goc_term.rst``).

Runs
~~~~

Every figure of S1 and S2 comes from one of these commands, started in the repository root.
The kit decks need the kit's ``.spiceinit`` (it loads the PSP model) in the folder they run in.
The behavioural deck uses no kit model and runs without it.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - S1
     - ``mkdir -p /tmp/checks && cp benches/checks/base_mirror_headroom*
       $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/checks/ && cd /tmp/checks &&
       for corner in ss_cold tt; do cp base_mirror_headroom_$corner.inc corner.inc &&
       PDK=ihp-sg13g2 ngspice -b base_mirror_headroom.cir; done``
   * - S2
     - ``mkdir -p /tmp/checks/lag && cp benches/checks/goc_input_lag.cir
       benches/checks/goc_input_lag_fit.py /tmp/checks/lag/ && cd /tmp/checks/lag &&
       ngspice -b goc_input_lag.cir && python3 goc_input_lag_fit.py lag_fg_gm1m6.txt 6.105e6
       lag_fg_gm160m.txt 6.105e6 lag_fp_gm1m6.txt 2.35e6 lag_fg_gm1m6_c2short.txt 6.105e6
       lag_fg_gm1m6_c2long.txt 6.105e6``

S1 base-current mirror headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a plain mirror the replica's base sits at vdd - Vsg. Its emitter then sits at
vdd - Vsg - VBE, and the tail needs 0.15 V there. The replica in run S1 is two Nx = 1
instances sharing an 85 uA tail with base and collector at vcmi = 1.0 V. Each PMOS is
diode-connected at 60 nA. Its 1:1 copy has its drain held at vcmi, where its current and its
capacitance (from a 1 MHz AC run) are read.

.. list-table:: Replica npn13G2 (deck ``base_mirror_headroom.cir``, run S1)
   :header-rows: 1

   * - Corner
     - VBE (mV)
     - Base current of the replica (nA)
     - Left for Vsg, vdd - 0.15 V - VBE (mV)
   * - ss_cold (mos_ss, hbt_wcs, 1.14 V, -40 C)
     - 840.9
     - 102.1
     - 149
   * - tt (mos_tt, hbt_typ, 1.2 V, 27 C)
     - 765.8
     - 107.3
     - 284

.. list-table:: Diode-connected sg13_lv_pmos at 60 nA (run S1)
   :header-rows: 1

   * - W/L (um)
     - Vsg at ss_cold (mV)
     - Vsg at tt (mV)
     - Capacitance at X, ss_cold (fF)
     - Copy at X, ss_cold, Vsd 0.14 V (nA)
     - Copy at X, tt, Vsd 0.2 V (nA)
   * - 0.15/0.13
     - 538
     - 393
     - 0.19
     - 36.9
     - 50.1
   * - 0.5/0.5
     - 437
     - 342
     - 0.67
     - 56.2
     - 58.7
   * - 1/1
     - 422
     - 331
     - 1.34
     - 57.5
     - 59.2
   * - 2/0.5
     - 396
     - 296
     - 2.65
     - 57.5
     - 59.3
   * - 5/0.5
     - 374
     - 267
     - 6.62
     - 58.2
     - 59.6
   * - 10/0.13
     - 390
     - 231
     - 11.8
     - 42.5
     - 58.0

At ss_cold every size needs more than twice the 149 mV that is left, so the case holds with
margin. The case's own estimate of about 0.3 V is low. Even at tt only the two widest devices
fit under the 284 mV left. The run also shows a second weakness of the plain mirror. Its copy
at X runs at a Vsd of 0.14 V against 0.37 to 0.54 V on the diode, and comes out 3 to 38 %
low at ss_cold. Three of the six sizes miss the 5 % cancellation budget on that alone.
If the cancellation is lost altogether, the 102 nA of run S1 and the plan's output
sensitivity of 0.12 mV/nA give about 12 mV of output offset against the 5 mV rows
(calculation).

S2 input lag
~~~~~~~~~~~~

Deck ``goc_input_lag.cir`` builds the switch table of the plan with ideal switches (10 ohm
on), 20 fF units (Cq = C3 = 16, C1 = 32, C2 = Ch = 49), 0.15 pF of other load at out and a
bench-only transconductor of 1.6 mS with a 62.5 kohm output resistance (gain 100). One copy
of the cell is driven by a continuous 0.1 V tone. The other is driven by the same tone through
a track-and-hold that follows it in phase 1 and holds it through phase 2. Each run lasts
100 clock periods at 400 steps a period. ``goc_input_lag_fit.py`` takes input and output
samples 0.16 ns before each period ends (the switches open 0.15 ns before), discards the
first 36 periods, fits 64 samples and compares H with the ideal LDI response of the standard
capacitor values (Radev and Ivanov, section 2, equation (2), with C2 as the z^-1
coefficient).

.. list-table:: Error against the ideal response (deck ``goc_input_lag.cir``, run S2)
   :header-rows: 1

   * - Variant
     - Tone (MHz)
     - Continuous, magnitude (%)
     - Continuous, phase (deg)
     - Held, magnitude (%)
     - Held, phase (deg)
   * - 1.6 mS, C2 = 49 units
     - 6.105
     - +1.71
     - -2.28
     - +0.03
     - +0.01
   * - 160 mS, gain still 100
     - 6.105
     - +0.05
     - -0.02
     - +0.03
     - +0.02
   * - 1.6 mS, C2 = 49 units
     - 2.35
     - +0.27
     - -0.74
     - +0.00
     - +0.02
   * - 1.6 mS, C2 = 48 units
     - 6.105
     - +3.24
     - -1.94
     - +1.57
     - +0.35
   * - 1.6 mS, C2 = 50 units
     - 6.105
     - +0.22
     - -2.60
     - -1.46
     - -0.31

The continuous tone adds +1.7 % at f_g and -0.7 degrees at f_p, and the error falls to
0.05 % when gm is raised a hundredfold at the same gain, so it is the amplifier's lag. With C2
one unit long the cell's true error is -1.46 %, which fails the 1 % row, yet the continuous
tone reads +0.22 % and passes. The held tone does not move with gm (+0.03 % at 1.6 mS and at
160 mS) and reads +1.57 % and -1.46 % with C2 one unit short and one unit long.

The continuous reading also depends on where the samples are taken. With the samples 0.3 ns
before each period ends (``sed 's/^SAMPLE_BEFORE_PERIOD_END = 0.16e-9/SAMPLE_BEFORE_PERIOD_END
= 0.3e-9/' goc_input_lag_fit.py > fit_early.py && python3 fit_early.py lag_fg_gm1m6.txt
6.105e6 lag_fg_gm160m.txt 6.105e6`` in the run S2 folder) it reads +1.97 % at 1.6 mS and
+0.31 % at 160 mS, while the held tone stays at +0.03 %.

The run does not show the lag of the real amplifier. The transconductor is linear with one
pole and has no slew limit, input capacitance or output range. The run has no C_X, C_N or
switch charge, and uses one amplitude. The residual of the held runs is what remains with
A = 100 and these unit counts. The z-domain model of ``cistermcells/design/zmodel.py`` gives
+0.033 %, +1.567 % and -1.458 % at f_g for C2 at 49, 48 and 50 units and A = 100
(``doc/termination_design.rst``), so the amplifier's bandwidth added nothing that the held
tone can see.

S3 signal range
~~~~~~~~~~~~~~~

This case is shown by calculation only. The dc gain of the cell from vin is C1/C3 = 32/16 = 2
and from voq is Cq/C3 = 1. The magnitude of the response is largest at dc, because the
magnitude of its denominator C2 + C3 - C2 z^-1 is never smaller than C3 on the unit circle. The output-domain switches,
which also pass vin and voq, are specified for 0.4 to 0.8 V, so a user may read the input
range as vcmo +- 0.2 V.

.. list-table:: Output at dc against the plan's amplifier range of 0.35 to 0.85 V (calculation)
   :header-rows: 1

   * - vin - vcmo
     - voq - vcmo
     - out
     - Within 0.35 to 0.85 V
   * - +0.2 V
     - 0
     - 0.6 - 2 x 0.2 = 0.2 V
     - No, 0.15 V below
   * - -0.2 V
     - 0
     - 0.6 + 2 x 0.2 = 1.0 V
     - No, 0.15 V above
   * - +-0.1 V
     - 0
     - 0.4 to 0.8 V
     - Yes

The case holds. The output also feeds an output-domain switch (C3 to out in phase 2), so the
output itself must stay within 0.4 to 0.8 V. The joint ranges are set in the requirements.
