Requirements on pg_amp, goc_term and their benches
==================================================

These rules apply to the precise-gain amplifier pg_amp, to the termination cell goc_term and
to the benches that sign them off. They come from cases S1 to S3 of the design review
(``doc/design_review.rst``), and each of them closes a gap that the plan left open. pg_amp and
its benches are built (``doc/pg_amp.rst``); the rules of goc_term and its benches wait on pending
rows. The figures quoted come from
runs S1 and S2, whose decks and commands are listed at the end.

Base-current cancellation in pg_amp
-----------------------------------

The replica npn13G2 runs at the collector current of one side of the pair, and a PMOS mirror
copies its base current into X and into vamp. The replica's base must sit at vcmi like the
bases of the pair, so that its emitter and its tail see the same headroom.

- The mirror's input device is never diode-connected onto the replica's base. A loop drives
  the mirror gates and holds the replica's base at vcmi. A diode-connected sg13_lv_pmos at
  60 nA needs 374 to 538 mV of Vsg at ss_cold over the sizes tried, while only 149 mV is left
  above the replica (run S1).
- Both mirror devices work at the same Vsd, vdd - vcmi (0.09 to 0.14 V at ss_cold). With the
  copy at 0.14 V and the input at its own Vsg, the copy came out 3 to 38 % low at ss_cold
  (run S1), which alone can exceed the 5 % cancellation budget.
- The loop is stable at tt, ss_cold and ff_hot, with the loads it sees in the cell.
- The mirror output device's capacitance at X is counted in the 20 fF budget of X. One device
  of the sizes in run S1 adds 0.19 to 11.8 fF.

The headroom table of the amplifier gains these rows at ss_cold (1.14 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Node
     - Level
     - Note
   * - replica base
     - vcmi, 1.0 to 1.05 V
     - held by the loop
   * - replica emitter
     - vcmi - VBE, at least 0.15 V
     - VBE is 840.9 mV at 42.5 uA per instance with hbt wcs (run S1), so the emitter sits
       at 0.159 V with vcmi = 1.0 V and the tail has 9 mV to spare
   * - mirror input device
     - Vsd = vdd - vcmi, 0.09 to 0.14 V
     - equal to the copy at X
   * - mirror gates (loop output)
     - vdd - Vsg, about 0.6 to 0.77 V
     - Vsg of the sizes in run S1 at ss_cold

An amplifier bench measures the net DC current into X with X and vamp held at vcmi by
sources and out held at vcmo. The net current (the base current of the device at X less the
mirror's copy) must stay within 5 % of that base current at tt, ss_cold, ff_hot and at the
crossing of ff transistors with hbt wcs at 125 C. amp_gain cannot show this, because its
servo holds X whatever the residual is.

Signal ranges of goc_term
-------------------------

The dc gain of the cell is C1/C3 = 2 from vin and Cq/C3 = 1 from voq, and the response is
largest at dc. The output also passes an output-domain switch (C3 to out in phase 2), so out
must stay within the switch range as well as the amplifier's. The ranges below hold the output
inside both.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Signal
     - Range
     - Reason
   * - out
     - 0.4 to 0.8 V (vcmo +- 0.2 V)
     - switch range 0.4 to 0.8 V. pg_amp's gain stays at 92 or more over the whole range only at
       ss_cold. At tt it does so from about 0.42 V up, and at ff_hot only from about 0.55 to 0.75 V
       (table below)
   * - vin and voq together
     - -0.2 V <= 2 (vin - vcmo) + (voq - vcmo) <= 0.2 V
     - keeps the dc output within vcmo +- 0.2 V
   * - vin alone, voq at vcmo
     - 0.5 to 0.7 V (vcmo +- 0.1 V)
     - follows from the joint range
   * - vin and voq moving independently
     - vin within vcmo +- 0.05 V, voq within vcmo +- 0.1 V
     - follows from the joint range

.. list-table:: Incremental dc gain of the extracted pg_amp against the level of out (V/V)
   :header-rows: 1
   :widths: 25 25 25 25

   * - out, V
     - tt
     - ss_cold
     - ff_hot
   * - 0.35
     - 80.37
     - 90.90
     - 25.36
   * - 0.40
     - 90.36
     - 93.88
     - 43.98
   * - 0.42
     - 92.28
     - 94.91
     - 53.61
   * - 0.45
     - 94.38
     - 96.35
     - 67.90
   * - 0.50
     - 96.92
     - 98.44
     - 84.46
   * - 0.55
     - 98.84
     - 100.12
     - 92.13
   * - 0.60
     - 100.25
     - 101.30
     - 95.67
   * - 0.65
     - 101.08
     - 101.85
     - 97.26
   * - 0.70
     - 101.06
     - 101.52
     - 97.04
   * - 0.75
     - 99.49
     - 99.75
     - 93.32
   * - 0.78
     - 96.89
     - 97.40
     - 87.40
   * - 0.80
     - 93.67
     - 94.75
     - 80.98
   * - 0.85
     - 74.21
     - 77.08
     - 57.51

The gain is read as amp_gain reads it (1 kHz, inp at vcmi), with the bench's servo holding out at
each level in place of vcmo. These are scratch runs of that deck on signoff's extraction at commit
8ca8bc3, each from amp_gain's own power-up at its corner. At 0.6 V they give amp_gain's figures of
the CI run (21bfebe). Which device leaves saturation at each end was not read from these runs.

Within these ranges the output changes by at most (C3 x 0.2 V + C3 x 0.2 V)/(C2 + C3) from one
phase 2 to the next, which is 6.4/65 = 98 mV at 16 and 49 units. This is the largest output
step that amp_settle must apply.

Bench rules
-----------

amp_settle
~~~~~~~~~~

- Applies output steps of 0.1 V in the cell's phase-2 network with X floating on Ch, rising
  from 0.4 V and falling from 0.8 V.
- During the falling step no fold node may fall below its HBT's base.

term_response
~~~~~~~~~~~~~

- Drives vin with held tones. The input changes only in phase 1 and stays constant from
  before phase 2 begins until after the phase-2 switches have opened. voq stays at vcmo.
- Computes H from the held input values and the output, both sampled at the end of phase 2
  just before the switches open.
- Runs at full amplitude. The tone amplitudes sum to 0.1 V, and the dc point uses +-0.1 V.
- Does not use a continuous tone for magnitude_error or phase_error_fp. In run S2 a
  continuous tone added +1.71 % at f_g and -0.74 degrees at f_p through the amplifier's lag,
  and made a cell with C2 one unit long read +0.22 %. The held tone read -1.46 % for that
  cell and +0.03 % for the correct one.

Behavioural bench
~~~~~~~~~~~~~~~~~

- Uses the same held source and sample instants as term_response, so the two results stay
  comparable. Its ideal amplifier has no lag, so agreement there says nothing about the
  choice of source.

Where the rules are held
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Rule
     - Part
     - Pending row, or what holds it now
   * - Replica base held at vcmi, matched mirror Vsd, loop stability, headroom rows
     - pg_amp
     - Built (``doc/pg_amp.rst``). The loop's base and the mirror Vsd are rows of
       ``doc/generated/pg_amp_headroom.rst``; the replica's base sits 1.2 mV under vcmi at
       ss_cold there.
   * - Net current at X within 5 % at the corners and the crossing
     - pg_amp bench amp_xcurrent
     - Corners met (goal and stretch row amp_x_residual); the crossing waits for
       brief:crossings:corner_crossings
   * - Mirror capacitance inside the X budget
     - goc_term
     - goc_term:pex:goc_term (pg_amp's own wiring on X is 20.7 fF, ``doc/pg_amp.rst``)
   * - Signal ranges of vin, voq and out
     - goc_term
     - Held by term_response's input levels (``doc/goc_term.rst``)
   * - amp_settle steps of 0.1 V from each end of the range
     - amp_settle bench
     - Stretch rows at two crossings (``doc/pg_amp.rst``); no fold node below its base is a listed
       miss. amp_settling itself is held by term_settle in the extracted goc_term
       (goc_term:spec:amp_settling at ss_cold)
   * - Held tones at full amplitude, H from held values
     - term_response bench
     - term_response on goc_term's schematic (``doc/goc_term.rst``); goc_term:spec:magnitude_error

Runs
----

Both commands start in the repository root.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Deck and command
   * - S1
     - ``base_mirror_headroom.cir`` with ``base_mirror_headroom_ss_cold.inc`` or ``base_mirror_headroom_tt.inc``.
       ``mkdir -p /tmp/checks && cp benches/checks/base_mirror_headroom*
       $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/checks/ && cd /tmp/checks &&
       for corner in ss_cold tt; do cp base_mirror_headroom_$corner.inc corner.inc &&
       PDK=ihp-sg13g2 ngspice -b base_mirror_headroom.cir; done``
   * - S2
     - ``goc_input_lag.cir`` with ``goc_input_lag_fit.py``.
       ``mkdir -p /tmp/checks/lag && cp benches/checks/goc_input_lag.cir
       benches/checks/goc_input_lag_fit.py /tmp/checks/lag/ && cd /tmp/checks/lag &&
       ngspice -b goc_input_lag.cir && python3 goc_input_lag_fit.py lag_fg_gm1m6.txt 6.105e6
       lag_fg_gm160m.txt 6.105e6 lag_fp_gm1m6.txt 2.35e6 lag_fg_gm1m6_c2short.txt 6.105e6
       lag_fg_gm1m6_c2long.txt 6.105e6``
