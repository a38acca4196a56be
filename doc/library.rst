Primitive library
=================

Every primitive is a frozen dataclass in ``cistermcells/library``. It checks its parameters when it
is made and raises a ``ValueError`` that names the parameter it can't draw. ``spice()`` returns the
schematic subcircuit, ``draw()`` places the kit's SG13_dev PCells through klayout.db and routes
them, and ``cistermcells.library.views.write_views`` writes the flat GDS (bounding box at the
origin), the SPICE netlist and the LEF abstract of one cell. A cell's name carries its parameters.

The kit's PCell library writes a preprocessed copy of its pnpMPA code to one fixed file in the
temporary directory and removes it once loaded, so two builds started together can remove each
other's copy; the fresh-clone CI of 2026-12-23 on commit 061ac33 failed so, in signoff's two fault
builds. ``kit.load_pcells`` therefore imports the library with a temporary directory of its own
process, and tests/test_kit.py starts eight loads at once (without that directory, five runs of
that test out of five failed).

Every port is labelled on its metal with datatype 25 in the top cell. Every device row ends in
dummies whose terminals are all tied to a closed ptap ring (Activ, pSD, one row of contacts and
Metal1, 0.5 um wide), which is the ``sub`` port.

HbtPair
-------

A row of npn13G2 instances (Nx = 1, le = 0.9 um, we = 0.07 um) for sides ``a`` and ``b`` and an
optional replica ``r``. Side ``b`` holds ``ratio`` times as many instances as side ``a``. The left
half of the row spreads ``a`` and ``b`` evenly (at ratio 1 they alternate) and ends in half the
replica; the right half is its mirror image, so all three sides share one centroid. When side ``a``
has an odd count, one of its instances takes the middle of the row, and side ``b`` must then have an
even count. Larger devices are built from more Nx = 1 instances, never from a larger Nx, because LVS
extracts larger Nx wrongly and the kit's mismatch model gives every instance the same area sigma.

Collectors and emitters reach Metal3 buses above the row through Metal2 straps, and bases reach
Metal3 buses below it. Each bus spans only the devices of its net, and the buses lie 1.2 um apart,
because the base bus of side ``a`` is the amplifier's input X and its capacitance costs gain
accuracy. The straps of the dummies run on to the ring instead.

==========  ==========================================  ==============================
parameter   meaning                                     allowed
==========  ==========================================  ==============================
units       instances of side a                         at least 1, even unless ratio
                                                        is even
ratio       instances of side b per instance of side a  at least 1
replica     instances of the replica                    0 or even, only at ratio 1
dummies     instances at each end of every row          at least 1
rows        rows that the active instances fill         at least 1, dividing the
                                                        active count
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

The unequal pair is meant for the PTAT core of the amplifier's bias, where both sides carry the same
current and side ``b`` has ``ratio`` times the emitter area. Its name carries the ratio in place of
the replica (``hbt_pair_u1_x24_d1``). The 1:24 row has one ``a`` instance between two groups of
twelve ``b`` instances and a dummy at each end, 27 instances in all, and is 191.1 um by 16.71 um
(3193.3 um2). In signoff's drc, lvs, pex and lef on a scratch configuration of the new cells (run of
2026-12-23) the row is clean, and lvs matches its 27 devices and 7 ports. It also passes the
guard-ring and dummy check and the antenna check below.

The buses of side ``b`` run along the whole 1:24 row, 170.2 um of Metal3 that is 0.3 um wide. At the
88 mohm per square that the kit's Magic extraction file gives Metal3, that is about 50 ohm end to
end. Fed from one end, the emitter bus adds about 17 ohm in series with side ``b`` (a third of it),
and fed from the centre about 4 ohm. At 10 uA that shifts the pair's delta VBE (84.1 mV in ngspice
at hbt typ and 27 C) by 0.17 mV or 0.04 mV. The block should therefore connect ``eb`` at the row's
centre. The buses of side ``a`` are 2.2 um stubs over the middle instance, and the buses of side
``b`` run between them and the ring, so the block reaches them from Metal4. The extraction gives
``bb`` 20.6 fF to ``sub`` and couples ``cb`` to ``eb`` by 17.3 fF, and ``ba`` carries under 1 fF in
all. Signoff extracts no wire resistance for this cell, even with parasitics = "rc", so the figures
above are hand estimates.

Folded array
^^^^^^^^^^^^

With ``rows`` above 1 the active instances of the row above, in the same order, fill that many rows
of equal length from the bottom row up, each row read from left to right, and every row gets its own
end dummies. Because the active row is a mirror image about its middle, half a turn about the
array's centre maps the array onto itself, so every side keeps its centroid at the centre in both
directions. Every instance is unrotated and unmirrored. The name ends in the row count
(``hbt_pair_u1_x24_d1_rows5``), and the schematic numbers the instances row by row, bottom row first.

Each row has its own buses, collectors and emitters above and bases below, for the sides that it
holds. Rows lie 1.2 um apart between the outermost buses of neighbouring rows. The buses of one net
meet on a vertical Metal2 link beside the array, through Via2 at each bus end, and the nets take
turns on the left and right sides (three a side for a pair without replica). Each bus is a pin, so
the block can take a net from any row. The dummies of one column share a Metal2 bar from the ring's
bottom side to its top side, because three straps per dummy would lie 0.2 um apart where they pass
the next row, under M2.b.

The PTAT core uses five rows of five, with the ``a`` instance at the centre of the middle row and
24 ``b`` instances around it. The cell is 55.9 um by 59.55 um (3328.8 um2, 4 % more than the single
row) with 35 instances. It is clean in signoff's drc and lvs on a scratch configuration of the cell
alone, passes the guard-ring and dummy check (one dummy at each end of each of the five rows) and the
antenna check, and is clean in drc and lvs inside pg_amp. The side ``b`` buses of one row span five
instances (about 30 um), so the emitter bus resistance that the single row had is cut to a few ohm.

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

MosMirror
---------

A current mirror of sg13_lv_nmos or sg13_lv_pmos units. Every unit is its own ng = 1 instance of
w by l, and the units of all branches share one horizontal row. In an interdigitated row every
branch is spread evenly along the row. In a common-centroid row every branch has its centroid at
the row's centre, and a branch list that can't be placed so is refused. A cascoded mirror has a
second row of cascode units, each straight above its lower unit, with its own gate ``gc``, so every
branch has its own middle net. Every row ends in dummy units whose gate, source, drain and bulk are
tied to the ring. A ptap ring (``sub``) surrounds an NMOS mirror and an ntap ring in NWell
(``well``) a PMOS mirror. With split gates every branch of the lower row has its own gate.

Gates, sources and drains reach horizontal Metal2 buses through Metal1 straps, and each bus spans
only the units of its net. The source bus is 2 um wide because it carries the whole current, and
the block should connect it at its centre. A row is refused when its Activ would lie more than
19.5 um from the ring's top or bottom side (latch-up rules LU.a and LU.b).

==========  ==============================================  =====================================
parameter   meaning                                         allowed
==========  ==============================================  =====================================
device      ``nmos`` or ``pmos``
branches    (name, unit count) pairs                        at least two, lower-case letters,
                                                            at most 64 units in a row
w, l        one unit                                        w 0.5 to 20 um, l 0.5 to 10 um,
                                                            on a 0.01 um grid
order       ``interdigitated`` or ``common_centroid``
cascode     a second, cascode row                           True or False
cascode_w,  one cascode unit (default w and l)              as w and l, only with cascode
cascode_l
dummies     units at each end of every row                  at least 1
gates       ``common`` or ``split`` (one gate per branch)   with cascode, no branch named ``c``
rows        rows that the units fill                        at least 1, dividing the unit count;
                                                            a common-centroid row must be a
                                                            mirror image
==========  ==============================================  =====================================

=====================  ==================================================
port                   net
=====================  ==================================================
g                      gates of the lower row (common gates)
g<branch>              gate of each branch (split gates, ``ga``, ``gb``)
s                      sources of the lower row
d<branch>              drain of each branch (``dref``, ``douta``)
gc                     gates of the cascode row (cascode only)
m<branch>              middle net of each branch (cascode only)
sub or well            the tap ring, every dummy and every bulk
=====================  ==================================================

The middle nets are ports, because in the fold mirror they are the fold nodes where the HBT
collectors land.

Split gates make the row a differential pair, or a set of separately driven devices on one source,
as in the input pairs of the bias loops' error amplifiers. The ports are then the gates in branch
order, ``s``, the drains and the ring net, and the name carries ``sg`` before the dummy count
(``mos_mirror_n_a4_b4_w10_l2_cc_sg_d1``). The units keep the order that they have with common gates.
The gate buses lie below the source bus, 0.8 um apart in branch order, and the ring's bottom side
moves down by one track for each branch past the first, which the latch-up reach above also counts.
A cascoded mirror can have split gates, but no branch may be named ``c`` because its gate would take
the cascode gate's port ``gc``.

The input pairs have 4 + 4 units of 10 / 2 um in a common-centroid row with one dummy at each end.
The NMOS pair (``mos_mirror_n_a4_b4_w10_l2_cc_sg_d1``) is 39 um by 17.9 um and the PMOS pair
(``mos_mirror_p_a4_b4_w10_l2_cc_sg_d1``) 39.42 um by 18.32 um. The first branch's gate bus lies next
to the source bus, so the extraction gives ``ga`` 6.99 fF to ``s`` and ``gb`` 2.49 fF, and ``ga``
couples to ``gb`` by 1.85 fF. That is small beside the gate capacitance of four 10 / 2 um units, but
the pair's two inputs are not loaded alike. Both pairs are clean in the same signoff run as the 1:24
pair, and pass the guard-ring and dummy check and the antenna check.

Folded mirror
^^^^^^^^^^^^^

With ``rows`` above 1 the row of units (without its dummies) is cut into that many equal parts, which
stand one above the other from the bottom up, each with its own end dummies, cascode row, buses and
bus order as a single-row mirror has. A common-centroid row is folded only when it is its own mirror
image (every branch even, or one odd branch at the centre), because half a turn about the array's
centre then maps it onto itself and every centroid stays at the centre. Other common-centroid rows
are refused. An interdigitated row folds as it is. The name ends in the row count
(``mos_mirror_n_ref2_outa8_outb8_outr8_fold4_w20_l2_cc_d1_rows2``).

One tap ring surrounds all rows. Between two rows a tap strip of the ring's width crosses the
ring, with its Metal1 joined to the ring's sides and its Activ stopping 0.3 um short of them, so
that the ring stays one closed tap around every unit for the guard-ring check while each row keeps
a tap within the latch-up reach above and below it. Each net's buses of every row meet on a Metal3
link outside the ring, through Via2 at the bus ends (three on the source bus), the nets taking turns
left and right of the ring 0.8 um apart. Each bus is a pin. A branch without units in one row has no
bus there.

The amplifier's tail folded into two rows of fifteen units is 69.76 um by 58.3 um against 119.96 um
by 29.5 um in one row. The folded tail, a folded cascoded PMOS mirror and a folded split-gate PMOS
mirror of three rows are clean in signoff's drc and lvs on a scratch configuration and pass the
guard-ring and dummy check.

SwitchPair
----------

A MOS switch between ``a`` and ``b`` in one row. Each main device has a dummy of half its width on
each side. The dummy on the ``a`` side has both diffusions on ``a`` and the one on the ``b`` side
both on ``b``. The dummies take the opposite clock, so when the switch opens they take up the
channel charge that the main device leaves on each side. ``clk`` high closes the switch. An NMOS
main device takes ``clk`` and its dummies ``clkn``, and a PMOS main device takes ``clkn`` and its
dummies ``clk``. A CMOS switch is an NMOS and a PMOS switch in parallel.

A wide switch is split into ``fingers`` main devices, each with its own two dummies, because the
kit's models give a single finger wider than about 12 um too little current (at ss and -40 C one
26 um finger conducts a twenty-sixth of what four 6.5 um fingers do). Every device is its own
ng = 1 instance.

Sources and drains reach Metal2 buses below the row (``b``, then ``a``), and gates reach Metal2
buses above it (``clk``, then ``clkn``). Every bus runs across the whole cell. NMOS devices sit in
a ptap ring and PMOS devices in an ntap ring in one NWell. A CMOS switch has both rings side by
side, with the NMOS ring on the left.

==========  =================================================  ====================================
parameter   meaning                                            allowed
==========  =================================================  ====================================
kind        ``nmos``, ``pmos`` or ``cmos``
w           total width of the main devices (nmos, pmos)       at least 0.3 um
wn, wp      total widths of the NMOS and PMOS main devices     as w
            (cmos only)
l           length of every device                             0.13 to 10 um, on a 0.01 um grid
fingers     main devices of each type in parallel              1 to 16, each at most 10 um wide
==========  =================================================  ====================================

Each dummy (w / fingers / 2) must be at least 0.15 um wide and on the 5 nm grid, and a multiple of
10 nm when under 0.3 um, because the PCell draws narrower off-grid fingers without contacts.

=====================  ===================================================
port                   net
=====================  ===================================================
a, b                   the two sides of the switch (Metal2)
clk, clkn              clock (high closes the switch) and its complement
sub                    the ptap ring (nmos and cmos), a GROUND pin
well                   the ntap ring and NWell (pmos and cmos), a POWER pin
=====================  ===================================================

CapArray
--------

A grid of square cap_cmim units of side ``unit``, one PCell instance per unit, with one complete
ring of dummy units around the active ones. Every dummy has both plates on ``sub``, the ptap ring
around the array. The placement is computed by code for any list of capacitors. The active area
has an odd number of rows and of columns, and every capacitor's units are placed in point-symmetric
pairs about the centre cell, from the centre outward in turn, so every capacitor's centroid is the
array's centre. Of the capacitors with an odd count, one takes the centre cell and each other takes
three cells whose offsets add up to zero (so only one count may be 1). Active positions left over
are inner dummies. ``centroids()`` gives each capacitor's centroid offset and ``spread()`` its RMS
distance from the centre over that of all active units (1.0 is spread like the array as a whole).

Each capacitor has two ports of its own, ``<name>_top`` and ``<name>_bot``, because the cell's
switches join them. The top plate is the TopMetal1 side, whose capacitance to the substrate is far
lower than the Metal5 bottom plate's, so it is the plate that faces the amplifier's input X and the
node N. ``plates(name)`` gives (top, bottom). ``unit_farads()`` gives the unit's capacitance from
the area and perimeter terms of the kit's cmim model.

The capacitors named in ``x_plates`` (at most two) face X and N. Each takes rows of its own, which
no other capacitor shares; the rows are chosen in mirrored pairs so that every capacitor's spread
stays within 0.92 to 1.08 where the list allows it. Among those colourings, on grids up to 15 %
larger than the smallest that takes the list, the one with the least estimated wiring on the
X-facing plates wins (few edges between their rows and the others, few row ends, short jumpers),
with area weighed at 2 fF per 1000 um2. goc_term's array comes out at 17 rows by 11 columns of
active units and 25 inner dummies, conv_term's at 9 by 13 with 4. In the extraction, the fringe of a top plate goes to the substrate unless
another top plate lies near it, so the X-facing units are kept beside one another:

* the units of a row are joined on TopMetal1 the full height of their pads, and neighbouring rows of
  one capacitor by one TopMetal1 bridge across the channel between them;
* pieces that remain apart are joined by TopMetal2 jumpers over the rows between;
* a TopMetal2 strap rises from the topmost unit of one column to a via stack down to the pin.

The other capacitors' top plates drop on TopMetal1 to a TopVia1 landing in the channel beside
their plate. A Metal4 jog takes each landing to its capacitor's own Metal2 track in that channel,
and the tracks run left to a Metal3 spine beside the frame. The capacitor with the most units takes
the middle track, which lies furthest from the plates on both sides, and the others take the outer
tracks in turn. The first capacitor's spine lies outermost, because its bottom-plate lane rises
at the left end of the array and a top-plate spine beside it would add to its own wiring. In each
column, the units reach down to the channels below them up to some row and up above it, so that no
channel takes a drop from both sides at one column, and the row is chosen so that the fewest drops
face an X-facing row. The bottom plates reach Metal4 buses under their row, spread over the plate's
height, and one Metal3 spine per capacitor in the column of its pin crosses every bus of its net.
The channel is 1.74 um at 3.6 um units, set by the drop, which must stay 1.64 um (TM1.b) from the
pad across the channel.

Own wiring
~~~~~~~~~~

The wiring between a capacitor's top plate and its own bottom plate lies in parallel with its units,
so it adds to the capacitor. It must be the same per unit for every capacitor of an array, or it
moves the ratios. A unit's landing, jog and track, the TopMetal1 between X-facing units and the
plates of the same capacitor next to each unit all add to it, and they differ between the
capacitors. Each capacitor of a listed array therefore has a trim, a length of Metal5 on its top
plate beside its own plates (``OWN_TRIMS`` in ``cistermcells/library/cap_array.py``):

* the landings of a channel capacitor are drawn this long along their plate (0.62 um untrimmed);
* an X-facing capacitor has (bridges, length, count). Where two of its units are stacked in one
  column, taken nearest the centre first, its TopMetal1 crosses the channel the full pitch wide at
  the first ``bridges`` places, and a Metal5 finger ``length`` long lies in the channel, on a TopVia1
  under a TopMetal1 bridge, at the first ``count`` places.

The trims are set from Magic's extraction of each array, the same extraction that signoff's pex
runs, and hold the own wiring per unit of every capacitor within 0.01 fF of every other's
(0.05 % of the 20 fF unit), which ``tests/test_array_parasitics.py`` checks on the extracted
netlist. Any change to the drawing or to the placement of a listed array needs new trims. An array
that is not listed is drawn untrimmed and its own wiring is not matched.

==============================================  ===========================================================
array                                           trims
==============================================  ===========================================================
cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49    landings C1 0.86 um, Cq 0.85 um, C3 0.84 um; C2 bridged
_xc2_xch (goc_term)                             at all 16 places and two 1.5 um fingers; Ch bridged at all
                                                20 places, no finger
cap_array_u3p6_c1x32_cqx16_c3x15_c2x50_xc2      landings C1 0.62 um (untrimmed), Cq 0.84 um, C3 0.69 um;
(conv_term)                                     C2 not bridged, four 3.74 um fingers
==============================================  ===========================================================

Bridging every place raises an X-facing capacitor's own wiring by about 0.13 fF per unit and, in
goc_term's array, lowers its wiring to the substrate, so goc_term's array is bridged throughout.
In conv_term's array the bridges cost 0.6 fF more on X than the fingers do, so it has fingers only.

Shape
~~~~~

The pitch is 5.1 um by 6.54 um, so every cell of the grid, dummies included, takes 33.4 um2, and
the 162 units of goc_term's array with their ring take at least about 230 cells (7,700 um2) in any
shape. Under 60 um an array has five active rows (50.7 um tall), and the next step is seven
(63.8 um). The X-facing capacitors of goc_term, 49 units each, are both odd. In rows of their own an
odd capacitor needs the centre cell or three cells of its own rows whose offsets add up to zero,
and five or seven rows can't give that to both. Only rows shared by C2 and Ch would fit, with each
capacitor's units in blocks at opposite corners. The drawing joins the pieces of an X-facing plate
only by TopMetal2 jumpers within one column, and in these blocks Ch has no column with units both
above and below the middle rows, so such a plate can't be joined yet. goc_term's array therefore
keeps 17 active rows by 11 columns.

Short variants were tried in scratch runs on commit db3e505, with the grid and row colouring forced
in a script that is not kept, drawn by the library where possible and extracted untrimmed with the
same Magic commands that signoff's pex uses. The rows "as built" are the trimmed arrays of the run
given under Parasitics of the array.

=========================  =================  ==========  ==============  ==================================
variant                    box (um)           area (um2)  x_wiring_fF     spreads
=========================  =================  ==========  ==============  ==================================
goc_term, as built         71.3 x 129.17      9210        43.75           0.931 to 1.077
goc_term, 5 x 33 shared    about 183.5 x 50.7 about 9300  not drawn       C2 0.895, Ch 1.097 (first try)
goc_term, 7 x 27 shared    about 153 x 63.8   about 9760  not drawn       Ch 1.099 (first try)
conv_term, as built        81.5 x 76.85       6263        20.75           0.976 to 1.013
conv_term, 5 x 25          142.7 x 50.69      7233        27.06           C3 0.912
conv_term, 7 x 17          101.9 x 63.77      6498        31.83           0.927 to 1.073
=========================  =================  ==========  ==============  ==================================

Both short variants of conv_term's array cost area and 6 to 11 fF on X, and the one under 60 um
leaves C3's spread outside 0.92, so conv_term's array keeps 9 active rows by 13 columns.

Every port has a Metal4 pin 0.8 um wide and 1.3 um tall on the top edge of the cell, at least
0.6 um from its neighbours, for a block that stands the array on its bottom shelf; ``sub`` also
keeps the four Metal1 sides of the tap ring as pins. The X-facing top plates take the right end,
each over the column of a unit of its own. The other pins are spread over the rest of the edge in
port order, each bottom plate beside its top plate, then ``sub``, then the X-facing capacitors'
bottom plates. The top plates of the other capacitors reach their pins through Metal4 collectors
over the tap ring. Every port is labelled on its Metal4 pin, which the composer removes when it
places the cell.

==========  ================================================  ======================================
parameter   meaning                                           allowed
==========  ================================================  ======================================
unit        side of one square MIM unit                       2.4 to 25 um, on a 0.01 um grid
capacitors  (name, unit count) pairs                          lower-case names, not ``sub``; at
                                                              most 1000 units; at most one count
                                                              of 1; as many names as there are
                                                              bus slots under a row, less one
x_plates    capacitors whose top plates face X and N          at most two, none a single unit
==========  ================================================  ======================================

=====================  ====================================================
port                   net
=====================  ====================================================
<name>_top             top plate (TopMetal1) of each capacitor, a Metal4
                       pin on the top edge
<name>_bot             bottom plate (Metal5) of each capacitor, a Metal4
                       pin on the top edge
sub                    the ptap ring, the Metal5 frame and every dummy: a
                       Metal4 pin on the top edge and the ring's Metal1
=====================  ====================================================

Pins along the top edge, from the left, as drawn on commit db3e505 (x of each pin's left edge,
with the cell's origin at its lower left corner):

==============================================  =================================================
cell                                            pins from the left (x in um)
==============================================  =================================================
cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49    c1_bot 4.8, c1_top 11.7, cq_bot 18.0, cq_top 24.0,
_xc2_xch (goc_term)                             c3_bot 30.3, c3_top 37.2, sub 42.9, c2_bot 48.6,
                                                ch_bot 54.6, c2_top 56.7, ch_top 61.8
cap_array_u3p6_c1x32_cqx16_c3x15_c2x50_xc2      c1_bot 4.8, c1_top 15.0, cq_bot 24.0, cq_top 33.3,
(conv_term)                                     c3_bot 42.9, c3_top 52.5, sub 60.9, c2_bot 69.9,
                                                c2_top 72.0
==============================================  =================================================

Cells of the block
------------------

The cells below are built by ``make views`` (``cistermcells/build.py``) at first sizes; the final
sizes of the amplifier's cells come with the amplifier. Their sizes are from the LEF that the build
writes, and their areas from ``signoff run signoff/goc_term.toml`` (run of 2026-12-23, figure
``area_um2`` for the area and ``wiring_fF`` for the wiring capacitance that its extraction
adds).

========================================================  ===========================================  ==============  ==========  ===========
cell                                                      content                                      size (um)       area (um2)  wiring (fF)
========================================================  ===========================================  ==============  ==========  ===========
hbt_pair_u2_r2_d1                                         input array: 2 + 2 instances, replica of 2,  58.1 x 20.31    1180.01     27.0
                                                          one dummy at each end
resistor_string_series12_w1_l19_d1                        R_L: 12 segments of w = 1 um, l = 19 um in   30.6 x 23.42    716.65      49.2
                                                          series, one dummy at each end
mos_mirror_n_ref4_outa4_outb4_w20_l1_cc_d1                tail: NMOS 4 : 4 : 4 units of 20 / 1 um,     39.72 x 27.9    1108.19     81.9
                                                          common centroid
mos_mirror_p_ref2_outa16_outb16_w20_l0p5_cc_cw8_cl0p5_d1  fold sources: PMOS 2 : 16 : 16 units of      81.1 x 40.42    3278.06     311.2
                                                          20 / 0.5 um, cascodes 8 / 0.5 um
mos_mirror_n_ref6_out6_w15_l0p5_cc_cw15_cl0p5_d1          NMOS cascode mirror: 6 : 6 units of          32.72 x 40.4    1321.89     102.5
                                                          15 / 0.5 um, cascodes 15 / 0.5 um
mos_mirror_p_input2_x2_vamp2_w4_l2_cc_d1                  base-current mirror of case S1: PMOS         32.06 x 12.32   394.98      25.6
                                                          2 : 2 : 2 units of 4 / 2 um
switch_pair_p_w4_l0p13                                    X switch: PMOS, w 4 um                       8.05 x 11.9     95.80       5.8
switch_pair_p_w27_f3_l0p13                                vcmi switch of C2 and Ch: PMOS, w 27 um      18.91 x 16.9    319.58      20.8
                                                          in 3 fingers
switch_pair_p_w18_f2_l0p13                                vcmi switch of C1: PMOS, w 18 um in 2        13.48 x 16.9    227.81      14.3
                                                          fingers
switch_pair_p_w9_l0p13                                    vcmi switch of Cq and C3: PMOS, w 9 um       8.05 x 16.9     136.05      7.9
switch_pair_c_wn16_wp32_f4_l0p13                          output switch of C1: CMOS, wn 16 um and      49.66 x 15.9    789.59      49.1
                                                          wp 32 um in 4 fingers each
switch_pair_c_wn8_wp16_f2_l0p13                           output switch of Cq and C3: CMOS, wn 8 um    27.94 x 15.9    444.25      26.3
                                                          and wp 16 um in 2 fingers each
cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49_xc2_xch      goc_term's array: 3.6 um units, C1 32,       71.3 x 129.17   9209.82     596.0
                                                          Cq 16, C3 16, C2 49, Ch 49; C2 and Ch top
                                                          plates face X and N
cap_array_u3p6_c1x32_cqx16_c3x15_c2x50_xc2                conv_term's array: 3.6 um units, C1 32,      81.51 x 76.85   6264.04     513.0
                                                          Cq 16, C3 15, C2 50; C2's top plate faces X
========================================================  ===========================================  ==============  ==========  ===========

The plan gives each side of the input pair 85 uA. Two Nx = 1 instances per side carry 42.5 uA
each, about 0.67 mA per um2 of emitter, and the pair's emitter resistance per side is that of two
instances in parallel. The replica has as many instances as one side, so at the same collector
current its base current equals that of one input.

The load string is about 60 kohm for a first amplifier; it will be retuned with the amplifier.
``ohms()`` gives 59.77 kohm, and an ngspice operating point of the generated netlist with the kit's
``res_typ`` models at 27 C gives 59.42 kohm (``tests/test_library.py``, which holds the two within
2 %).

All seventeen cells of ``signoff/goc_term.toml`` (the library cells, both arrays, pg_amp, goc_term and
conv_term) are clean in signoff's drc, lvs, pex, lef and rebuilt checks in the signoff runs of
2026-12-24 (``--only drc,lvs,pex,lef,rebuilt`` on the commit that brought pg_amp's PTAT core of 2:48),
and pass the guard-ring and dummy check and the antenna check below
(``make check``). Of the input array's wiring, about 4.2 fF lies on ``ba``, the net that becomes
X, with 1.2 fF of it to ``bb`` and 2.4 fF to ``sub``
(``build/signoff/goc_term/netlists/hbt_pair_u2_r2_d1.spice``).

Figures against a second simulation
-----------------------------------

Each figure below is printed by the test named, with ``python -m pytest -s``, on this checkout on
2026-12-23.

Mirror ratio. A 1:2 NMOS mirror of 20 / 1 um units (``tests/test_mos_mirror.py``,
``test_copy_is_twice_the_reference_in_ngspice``), at tt and 27 C with the copy's drain held at the
reference's own drain voltage, copies 21.25 uA at 0.2613 V into 42.500 uA, a ratio of 2.0000; the
test holds it within 3 % of 2. This second simulation is weak: in a nominal run without mismatch
two equal units at equal voltages can only give 2, so it catches a miswired or missing unit and
not a systematic error of the layout.

Capacitor values. Each capacitor of the termination array, from the array's own netlist in an
ngspice ac run at 1 MHz with cap_typ and every top plate driven at once (``tests/test_cap_array.py``,
``test_capacitances_against_ngspice``, which holds each within 1 %), against the unit count times
the 20.016 fF unit that ``unit_farads()`` reports:

=========  =====  ============  ==============
capacitor  units  code (fF)     ngspice (fF)
=========  =====  ============  ==============
C1         32     640.51        640.51
Cq         16     320.26        320.26
C3         16     320.26        320.26
C2         49     980.78        980.78
Ch         49     980.78        980.78
=========  =====  ============  ==============

The two agree to the last digit shown, because the code reads the same area and perimeter terms
from the kit's model; the run checks the netlist's unit counts and plate nets, not the model.

Switch charge. The charge that each switch leaves on a 200 fF hold capacitor when it opens, with
50 ps clock edges at tt and 27 C (``benches/library/switch_charge.cir``, run by
``tests/test_switch_pair.py``, ``test_dummies_cut_the_held_charge``). "Without dummies" is the
netlist with the dummies taken out; "same clock" is the planted test bug
``tests/faults/switch_dummy_same_clock.patch`` applied to a copy, which puts the dummies on the
switch's own clock. The test asks that each of the two other cases leave at least twice the charge
that the switch with its dummies leaves.

==================================  ==========  ==============  ===============  ============
switch                              level (V)   with (fC)       without (fC)     same clock
                                                                                 (fC)
==================================  ==========  ==============  ===============  ============
switch_pair_p_w4_l0p13              1.00        -0.0084         +2.9165          +5.7320
switch_pair_p_w4_l0p13              1.05        -0.0141         +2.9760          +5.8479
switch_pair_p_w27_f3_l0p13          1.00        -0.4776         +16.7166         +30.4562
switch_pair_p_w27_f3_l0p13          1.05        -0.6250         +16.6555         +30.3428
switch_pair_p_w18_f2_l0p13          1.00        -0.2480         +11.8539         +22.2000
switch_pair_p_w18_f2_l0p13          1.05        -0.3293         +11.9079         +22.2950
switch_pair_p_w9_l0p13              1.00        -0.0711         +6.3287          +12.2219
switch_pair_p_w9_l0p13              1.05        -0.0968         +6.4193          +12.3930
switch_pair_c_wn16_wp32_f4_l0p13    0.40        +0.0184         +4.0160          +6.9651
switch_pair_c_wn16_wp32_f4_l0p13    0.60        -0.0095         +6.1234          +10.5724
switch_pair_c_wn16_wp32_f4_l0p13    0.80        -0.0778         +8.3597          +14.4130
switch_pair_c_wn8_wp16_f2_l0p13     0.40        +0.0030         +2.1880          +4.0427
switch_pair_c_wn8_wp16_f2_l0p13     0.60        -0.0040         +3.3300          +6.1332
switch_pair_c_wn8_wp16_f2_l0p13     0.80        -0.0205         +4.6071          +8.4625
switch_pair_n_w4_l0p13 (not used)   0.40        -0.0011         -3.1948          -6.2653
==================================  ==========  ==============  ===============  ============

The least ratio is that of the 27 um switch at 1.05 V, about 27 times less charge than without
dummies. The bench runs at tt only; the corners are not run.

Parasitics of the array
-----------------------

``make parasitics`` runs ``python -m cistermcells.checks.array_parasitics`` on the array's netlist
that signoff extracts (``build/signoff/goc_term/netlists/<cell>.spice``) and writes one table per
array to ``build/parasitics``: each plate net's wiring capacitance to ``sub`` and to every other
plate, and ``x_wiring_fF``, the wiring on the top plates of the ``x_plates`` capacitors to ``sub``
and to the other capacitors' plates, against the 20 fF that the plan allows at X (design review,
R5). The capacitance of a top plate to its own bottom plate and between the two X plates is listed
apart, because it adds to a capacitor rather than to X. The report fails when the netlist or a
plate net is missing or can't be read; a figure over the 20 fF is printed as a MISS line and does
not fail it. ``.ci/run`` runs it after signoff.

The report also gives ``own_spread_fF_per_unit``, the largest difference of own wiring per unit
(``own_<name>_fF_per_unit``) between two capacitors of the array, the same in percent of the unit's
capacitance from ``CapArray.unit_farads()`` (``own_spread_percent_of_unit``), and the two
capacitors (``own_spread_between``, largest first). A spread over 0.01 fF per unit is printed as a
MISS line, like the wiring on X.

The figures below are from ``signoff run signoff/goc_term.toml --only drc,lvs,pex,lef`` and
``make parasitics`` on commit db3e505 (the "trimmed" columns), on commit ea84761 (the "redrawn"
columns) and in the run of 2026-12-23 on the earlier drawing ("before"). The wiring on X is not
met for either array, and the area is not met for goc_term's array:

===========================================  ========  ========  ========  ========  ========  ======
figure                                       goc_term  goc_term  goc_term  conv_term conv_term plan
                                             before    redrawn   trimmed   redrawn   trimmed
===========================================  ========  ========  ========  ========  ========  ======
area of the bounding box (um2)               11114     9210      9210      6264      6263      6000
x_wiring_fF                                  88.3      43.8      43.75     20.5      20.75     20
of it to ``sub`` (fF)                        50.9      30.9      30.56     12.1      12.18
of it to the other capacitors' plates (fF)   37.5      12.9      13.19     8.3       8.56
X-facing top plates to their own bottom (fF) 29.5      33.1      47.70     17.3      23.21
between the two X-facing top plates (fF)     15.2      10.6      12.73     (none)    (none)
own_spread_fF_per_unit                                 0.201     0.0019    0.173     0.0012    0.01
===========================================  ========  ========  ========  ========  ========  ======

Both listed misses are expected failures in ``tests/test_array_parasitics.py``
(``test_term_array_x_wiring_within_budget`` and ``test_conv_array_x_wiring_within_budget``).
Scratch extractions of small test layouts with the kit's Magic deck (not kept) show why. A lone
unit's top plate has 0.36 fF to the substrate before any wiring, and every um of a wire on Metal3
to TopMetal2 adds about 70 aF, which is what the jumpers and pin straps cost. An X-facing unit among
others of X costs about 0.08 fF, and each unit on the edge of an X-facing row beside another row or
the ring about 0.18 fF more. goc_term's 98 X-facing units in rows of their own therefore come to
some 40 fF in every row colouring that keeps the spreads within 0.9 to 1.1. Four colourings were
extracted, at 43.8 to 51.1 fF. The trims add 0.3 fF to conv_term's X, where the fingers' fringe
reaches the substrate.

Couplings between plate nets that the design review lists, in fF, from the same runs:

==========================================  =========  =========  =========  ==========  ==========
pair of plate nets                          goc_term   goc_term   goc_term   conv_term   conv_term
                                            before     redrawn    trimmed    redrawn     trimmed
==========================================  =========  =========  =========  ==========  ==========
c2_top to ch_top                            15.2       10.57      12.73      (none)      (none)
c1_top to cq_top                            48.2       68.94      69.86      89.48       90.13
c3_top to cq_top                            52.3       57.39      22.77      83.50       21.04
c1_top to c3_top                            12.3       15.56      69.56      8.20        71.98
c1_bot to cq_bot                            43.2       29.53      29.46      36.16       36.15
c1_bot to c3_bot                            26.7       24.74      24.69      23.17       23.16
cq_bot to c3_bot                            36.4       7.64       7.63       21.78       21.74
c1_bot to c2_bot                            25.3       3.05       2.98       5.69        5.69
cq_bot to c2_bot                            22.5       1.85       1.85       3.57        3.55
c3_bot to c2_bot                            41.8       3.14       3.13       3.60        3.58
c1_bot to ch_bot                            8.6        2.78       2.73
cq_bot to ch_bot                            8.4        3.49       3.49
c3_bot to ch_bot                            24.5       2.50       2.49
c2_bot to ch_bot                            10.8       8.54       8.54
==========================================  =========  =========  =========  ==========  ==========

The Metal2 tracks of the top plates of C1, Cq and C3 run side by side in the channels, so their
couplings to one another are large, and C1's track now lies between the two others. The bottom
plates of C2 and Ch, in rows of their own, couple far less to the others.

The own wiring per unit of each capacitor, in fF, from the same runs (before the redraw it was 0.241
to 0.305 fF):

=========  ========  ========  =========  =========
capacitor  goc_term  goc_term  conv_term  conv_term
           redrawn   trimmed   redrawn    trimmed
=========  ========  ========  =========  =========
C1         0.539     0.4874    0.519      0.4636
Cq         0.420     0.4856    0.397      0.4646
C3         0.457     0.4865    0.459      0.4648
C2         0.338     0.4860    0.346      0.4643
Ch         0.338     0.4875
=========  ========  ========  =========  =========

Before the trims, C1 read about 1 % larger against C2 than its unit count gives. The trimmed
arrays hold every difference under 0.002 fF per unit (0.01 % of the unit).

Layout checks of our own
------------------------

``python -m cistermcells.checks.rings FILE.gds ...`` extracts each library cell with klayout.db
from a flat copy and checks, by family, that a closed tap ring surrounds every device (ptap, or
ntap in NWell for PMOS devices), and that:

* in pairs, strings and mirrors, every row (devices grouped by vertical overlap) ends at each side
  in dummies whose terminals are all on the ring net, and no active device has a terminal on it;
* in switch pairs, each main device (source and drain on two nets) has a device on each side of
  half its width, with both diffusions on the main device's net on that side (not the ring net)
  and a gate that is not the switch's own clock; the dummies' length is not checked;
* in capacitor arrays, every unit on the outer ring of the grid is a dummy with both plates on the
  ring net, no inner unit has one plate on it, and at least one active unit lies inside.

A margin of 1.0 um around each npn13G2 and rppd device keeps its own diffusion out of the tap
search. The failing cases are in ``tests/test_ring_check.py``.

``python -m cistermcells.checks.antenna --run-dir DIR FILE.gds ...`` runs the kit's antenna deck
(its ``run_drc.py`` with ``--antenna_only``) on each layout, because signoff's drc leaves the
antenna rules aside, and fails on any violation, on a missing or unreadable report, a crash or a
time-out. Its failing case (``tests/test_antenna_check.py``) is a layout made in the test: a long
Metal1 on a small gate.
