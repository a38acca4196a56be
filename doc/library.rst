Primitive library
=================

Every primitive is a frozen dataclass in ``cistermcells/library``. It checks its parameters when it
is made and raises a ``ValueError`` that names the parameter it can't draw. ``spice()`` returns the
schematic subcircuit, ``draw()`` places the kit's SG13_dev PCells through klayout.db and routes
them, and ``cistermcells.library.views.write_views`` writes the flat GDS (bounding box at the
origin), the SPICE netlist and the LEF abstract of one cell. A cell's name carries its parameters.

Every port is labelled on its metal with datatype 25 in the top cell. Every device row ends in
dummies whose terminals are all tied to a closed ptap ring (Activ, pSD, one row of contacts and
Metal1, 0.5 um wide), which is the ``sub`` port.

HbtPair
-------

A row of npn13G2 instances (Nx = 1, le = 0.9 um, we = 0.07 um) for sides ``a`` and ``b`` and an
optional replica ``r``. The left half of the row alternates ``a`` and ``b`` and ends in half the
replica; the right half is its mirror image, so all three sides share one centroid. Larger devices
are built from more Nx = 1 instances, never from a larger Nx, because LVS extracts larger Nx
wrongly and the kit's mismatch model gives every instance the same area sigma.

Collectors and emitters reach Metal3 buses above the row through Metal2 straps, and bases reach
Metal3 buses below it. Each bus spans only the devices of its net, and the buses lie 1.2 um apart,
because the base bus of side ``a`` is the amplifier's input X and its capacitance costs gain
accuracy. The straps of the dummies run on to the ring instead.

==========  ==========================================  ==============================
parameter   meaning                                     allowed
==========  ==========================================  ==============================
units       instances on each side of the pair          even, at least 2
replica     instances of the replica                    0 or even
dummies     instances at each end of the row            at least 1
nx, le, we  npn13G2 size                                1, 0.9 um, 0.07 um only
==========  ==========================================  ==============================

=====================  ============================================
port                   net
=====================  ============================================
ca, ba, ea             collector, base and emitter of side a
cb, bb, eb             collector, base and emitter of side b
cr, br, er             the replica (only when replica > 0)
sub                    the ptap ring and every dummy
=====================  ============================================

ResistorString
--------------

Vertical rppd segments side by side, 1 um apart, joined by Metal1 at alternate ends (series) or by
a Metal1 bar along each end (parallel). The ports ``a`` and ``b`` are the free Metal1 pads of the
string. ``ohms()`` gives the nominal resistance from the model's sheet resistance (260 ohm per
square, on a width 6 nm wider than drawn) and head resistance (35 ohm um per end).

==========  ======================================  =====================================
parameter   meaning                                 allowed
==========  ======================================  =====================================
segments    active segments                         at least 1
w, l        body of one segment                     at least 0.5 um, on a 0.01 um grid
connection  ``series`` or ``parallel``
dummies     segments at each end                    at least 1
==========  ======================================  =====================================

Cells of the amplifier
----------------------

The two cells below are built by ``make views`` (``cistermcells/build.py``). Their sizes are from
the LEF that the build writes, and their areas from ``signoff run signoff/goc_term.toml``.

==================================  ===============================================  ==============  ==========
cell                                content                                          size (um)       area (um2)
==================================  ===============================================  ==============  ==========
hbt_pair_u2_r2_d1                   input array: 2 + 2 instances, replica of 2,      58.1 x 20.31    1180.01
                                    one dummy at each end
resistor_string_series12_w1_l19_d1  R_L: 12 segments of w = 1 um, l = 19 um in       30.6 x 23.42    716.65
                                    series, one dummy at each end
==================================  ===============================================  ==============  ==========

The plan gives each side of the input pair 85 uA. Two Nx = 1 instances per side carry 42.5 uA
each, about 0.67 mA per um2 of emitter, and the pair's emitter resistance per side is that of two
instances in parallel. The replica has as many instances as one side, so at the same collector
current its base current equals that of one input.

The load string is about 60 kohm for a first amplifier; it will be retuned with the amplifier.
``ohms()`` gives 59.77 kohm, and an ngspice operating point of the generated netlist with the kit's
``res_typ`` models at 27 C gives 59.42 kohm (``tests/test_library.py``, which holds the two within
2 %).

Both cells are clean in signoff's drc, lvs, pex, lef and rebuilt checks, and pass the guard-ring
and dummy check (``python3 -m cistermcells.checks.rings``), in ``.ci/run`` on a fresh clone.
The same signoff run extracts 27.0 fF of wiring capacitance in the input array and 49.2 fF in the
load string (figure ``wiring_fF``). Of the input array's share, about 4.2 fF lies on ``ba``, the
net that becomes X, with 1.2 fF of it to ``bb`` and 2.4 fF to ``sub``
(``build/signoff/goc_term/netlists/hbt_pair_u2_r2_d1.spice``).
