Tail array
==========

The tail array holds the unit tail current sources of both axes and the reference that biases
them. Each axis has 16 units of I_u = 62.5 uA in six groups, one per selector cell: weight 1
(``T<axis>0``), weight 2 (``1``), weight 4 (``2``), the two weight-4 cells of the weight-8 bit
(``3A`` and ``3B``) and the -1 cell (``X``). Every group drains to its own port, which joins
the TAIL port of its selector cell. The tails share one gate net with the reference, so the
ratios of the array are the weights of the rotator, and their errors go straight into IPE.

IBIAS (25 uA, sunk into the block from an outside reference) flows into the drain of a replica
of one unit's pair source, then through a replica of one unit's tail switch, and then into the
two reference halves. The gate of the reference and of every tail is the IBIAS node itself, so
the diode connection closes around the replica. The reference's drain (REFD) then sits where
the tails' drains sit, one switch and one pair source below the input common mode, instead of
at a diode's VGS. This is the answer to finding R7 of the design review, which found that a
plain diode reference left the tails 12 % to 16 % short. The replica pair takes its gate from
VCM, which the rotator core ties to the input common mode (``doc/rotator_core.rst``), and the
replica switch takes its gate from VDD, the level of an asserted select line.

Ports
-----

===================  =========  ==========================================================
Port                 Direction  Description
===================  =========  ==========================================================
TI0 to TIX           out        I-axis tail currents, to the TAIL of selector cells
                                ``I0`` (weight 1), ``I1`` (2), ``I2`` (4), ``I3A`` and
                                ``I3B`` (4 each, the weight-8 bit) and ``IX`` (the -1 cell)
TQ0 to TQX           out        Q-axis tail currents, the same groups
IBIAS                in         bias current, 25 uA into the block; also the tails' gates
VCM                  in         input common mode, gate of the replica pair source
VDD                  in         gate of the replica switch (the select high level)
VSS                  supply     ground, sources of the tails, rings and dummies
===================  =========  ==========================================================

The tail ports leave on Metal3 at the bottom edge, the I ports left of the axis and the Q ports
mirrored on the right. IBIAS, VCM and VDD leave at the top edge.

Sizes
-----

The layout generator (``serac/cells/tail_array.py``) and the schematic template
(``templates/tail_array.spice.j2``) both read ``cells/tail_array.toml``.

=================  =============================  ==========  ======
Device             Halves                         L           Count
=================  =============================  ==========  ======
unit tail          2 x 8 um, each 5 fingers       0.5 um      32
reference          2 x 3.2 um, each 2 fingers     0.5 um      1
replica switch     2 x 0.4 um                     0.13 um     1
replica pair       2 x 0.6 um                     0.13 um     1
=================  =============================  ==========  ======

The unit is 16 um by 0.5 um, twice the plan's starting width. The sizes were chosen with probe
decks written before the DC bench existed. Those decks are not in the repository, so their
figures here are for orientation only, and the committed figures are those of
``doc/tail_bias.rst``. At 8 um by 0.5 um the probes put the tail's VDS below the model's
saturation voltage at mos_ss, 125 C and 1.14 V. The reference has the same 1.6 um fingers as
the tails, four against the unit's ten, which gives the ratio of 25 uA to 62.5 uA. With one 1.6 um finger against one 4 um finger the same probe
gave 14 % to 21 % more current than the ratio, from narrow-width effects.

The replica switch is one unit's switch scaled by the current ratio (0.4). The replica pair
source is wider than 0.4 of a unit's pair, because its drain sits at the gate voltage, about
0.3 V below the real pair drains, and needs a little more width to reach the same source
voltage. At 0.4 the probes left REFD 16 mV to 53 mV below the tails' drains, mos_ff the worst.
The bench runs at the corners and crossings and the mismatch of a unit are described in
``doc/tail_bias.rst``.

Placement
---------

The grid has 8 rows of 9 columns (``serac/placement.py``, ``tail_grid``). Every unit is two
halves. A block of four cells, (r, c), (r, 8 - c), (7 - r, 8 - c) and (7 - r, c), holds two
halves of one I group on one diagonal and the two halves of its Q twin on the other. Every group
is therefore point-symmetric about the array centre, and each Q group is the mirror image of its
I group about the vertical axis. The I groups fill the lower left and upper right quarters, and
the Q groups the other two. The 16 blocks are dealt from the centre outwards to the group
furthest behind its share, so that the large groups spread over every distance from the
centre. The middle column holds the two reference halves in its two middle rows and dummies
above and below them. A dummy island also stands at both ends of every row, and a full dummy
row runs above and below the grid.

This is the computed grid, top row first (``--`` is a dummy)::

   7  TQ3B  TQ2   TQ3A  TQX   --    TIX   TI3A  TI2   TI3B
   6  TQ3A  TQ2   TQ3A  TQ0   --    TI0   TI3A  TI2   TI3A
   5  TQ1   TQ3B  TQ1   TQ3A  --    TI3A  TI1   TI3B  TI1
   4  TQ3B  TQ2   TQ3B  TQ2   REFD  TI2   TI3B  TI2   TI3B
   3  TI3B  TI2   TI3B  TI2   REFD  TQ2   TQ3B  TQ2   TQ3B
   2  TI1   TI3B  TI1   TI3A  --    TQ3A  TQ1   TQ3B  TQ1
   1  TI3A  TI2   TI3A  TI0   --    TQ0   TQ3A  TQ2   TQ3A
   0  TI3B  TI2   TI3A  TIX   --    TQX   TQ3A  TQ2   TQ3B

A test holds this block to the grid that the generator computes.

Layout
------

Every grid cell is one kit nmos PCell island. The rows go in pairs. The lower row of a pair has
its gate fingers joined by a poly bar below it and its sources and drains rising on Metal1 to a
bundle of Metal2 tracks, and the upper row is the reverse, so the two bundles meet between the
rows. The gate bars of neighbouring pairs face each other across one Metal2 gate track each.
A bundle holds a source track next to the row, a full-width track for every I group in the row,
REFD where the row has it, the Q twins in the reverse order, and a grounded shield track last.
Each I track and its Q twin so sit in mirrored surroundings, and facing bundles are shielded
from each other. Every strip runs to the shield, so every group carries the same Metal1 per
finger whatever its track.

The I tracks run out over the guard ring to one Metal3 column each on the left, and the Q
tracks to their twins' columns on the right. The gate tracks run to a column beyond them on
both sides, and REFD rises on the axis. A 0.5 um grounded Metal3 column over every island
column but the middle one ties both ground tracks of every row, and via stacks tie these
columns to the ring and to a ptap strip across the centre of the grid. The strip keeps every
device within the kit's latch-up distance of a tie. The dummies have their gate, sources and
drains on VSS, the end columns' and the middle column's through the ground tracks and the
dummy rows' through Metal1 bars that run into the ring.

The mirror has its own closed ptap ring. The replica switch and the replica pair source sit
above it on the axis, each a row of two halves with a dummy at each end in its own ring, and the
two grounded columns nearest the axis land on both rings' sides. The gate net joins the replica
pair's drain on a Metal2 strap below the replica rows. The cell is 64.7 um wide and 75.6 um
tall.

Checks
------

``make check-layout`` reads the mirror as a primitive of kind ``mirror``. Besides its ring
and the mirror-image routing outside it, the check traces every gate finger of the mirror to
the net on each side of it and groups the fingers by drain. Every group's centroid must lie on
the centre of all fingers within one database unit, in x and in y, and every Q group's fingers
must be the reflections of its I twin's. ``tests/test_tail_array.py`` draws the array from
tampered grids and requires the check to fail for two halves swapped between groups, a
reference half shifted one row, and one I half moved to a dummy cell. A fourth grid trades two
I halves together with their point images, which keeps every group centred, and only the
mirror rule must catch it.

``signoff run`` holds ``tail_array`` clean in DRC, LVS (pins, devices and sizes) and extraction.
A test reads the extracted netlist (``make extracted``) and holds the wiring capacitance of
every I tail net to that of its Q twin within 1 %. These are the figures of ``signoff
extract`` on the tail array as committed:

======  ============  ============
Group   C of TI (fF)  C of TQ (fF)
======  ============  ============
0       58.0          58.0
1       72.3          72.3
2       167.3         167.1
3A      169.4         169.4
3B      169.1         169.1
X       66.6          66.6
======  ============  ============

Most of this is coupling between neighbouring tracks of a bundle, up to 49 fF between TI2 and
TI3A (and between TQ2 and TQ3A). The tail nodes carry the pairs' common-source ripple at twice
the LO frequency, so this coupling reaches the other cells' currents. We have not simulated its
effect on the phase yet. The phase bench on the extracted core will include it. The first
ordering of the bundles, I and Q tracks interleaved with the source track alone at one end,
left TQ3A 5 % and TQX 14 % below their I twins in the same extraction of that earlier layout, which is why the order is mirrored now.

Not built yet
-------------

The fault ``weight4_tail_halved`` (finding R8) halves one weight-4 group in the generator and
the template together and must fail the IPE row, so it comes with the phase bench. The
summing core ``rotator_sum`` takes ideal tails in the sign test, and the assembled core
``rotator_core`` puts the tail array on them.
