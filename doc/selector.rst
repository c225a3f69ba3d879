Polarity-selector cells
=======================

A selector cell takes the tail current of its weight from the tail array and steers it into
one of two NMOS differential pairs that share the axis input. Pair A has its drains straight
on OUTP and OUTN, pair B has them crossed, and the tail switches S and SB pick one of them.
The load sees the same DC current and the same drain capacitance for every code, because
both pairs are always connected. The pairs invert, so S high gives the weight +1 under the
block's phasor convention -(g_I - j g_Q) and v(OUTP, OUTN) / v(INP, INN) is negative.

The -1 cell ``selector_x`` has switch A held off (its gate on VSS). DX turns on switch B and
gives -1. DXB turns on a third switch that sends the current into a dump pair. The dump pair
has its drains on OUTP and OUTN and both gates on VM, the midpoint of two matched rppd
resistors across INP and INN, so it carries I_u / 2 into each load and no signal. The output
common mode therefore does not move with D[4].

Ports
-----

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
TAIL        in         tail current of the cell, weight times I_u, from the tail array
S, SB       in         select, CMOS levels, complementary (weights 1, 2 and 4)
DX, DXB     in         -1 select and its complement (``selector_x`` only)
INP, INN    in         axis input, DC coupled at the 1.0 V common mode
OUTP, OUTN  out        drains, to the shared rppd loads
VSS         supply     ground, ties every guard ring and dummy
==========  =========  ==========================================================

Sizes
-----

Every cell and its schematic template read ``cells/selector.toml``. A unit has pair devices
of 1 um by 0.13 um and switches of 2 um by 0.13 um, each drawn as two halves. Weights 2 and 4
repeat the unit in every device, so the current density and the gm ratios stay binary. The
-1 cell's midpoint resistors are rppd, 0.5 um by 10 um each (about 5.3 kOhm).

==============  ==========================  ============  ===========
Cell            Pair device (halves x W)    Switch        Drawn size
==============  ==========================  ============  ===========
selector_w1     2 x 0.5 um                  2 x 1.0 um    8.9 x 17.7 um
selector_w2     4 x 0.5 um                  4 x 1.0 um    13.7 x 17.7 um
selector_w4     8 x 0.5 um                  8 x 1.0 um    22.3 x 17.7 um
selector_x      2 x 0.5 um (three pairs)    2 x 1.0 um    10.8 x 37.6 um
==============  ==========================  ============  ===========

The drawn sizes are the cell boundaries that ``make`` writes into each record.

Layout
------

The primitives are stacked on the cell axis. From the bottom they are the switch array, the
midpoint resistors and the dump pair (``selector_x``), pair A and pair B. Each sits in its own
closed ptap ring, and all rings have the width of the widest primitive, so that two VSS
columns on Metal3 land on every ring's sides.

A device row is a line of kit nmos PCells, each on its own Activ island, with one dummy
island at each end whose gate, source and drain are tied to the ring. Islands right of the
axis are mirrored, so the drawn row is symmetric. The pairs place their halves A B B A (A B A
B B A B A for weight 2, and so on), and the switch array places the S, SB and dump halves by
the same common-centroid rule. Gates go up through poly pads to one Metal2 strap a net,
sources and drains go down to their own straps, and all straps of a row have the same length.

Between the primitives every net runs on one Metal3 column of the 0.48 um track grid, with
track 0 on the axis. The columns of a matched pair mirror each other, and the router draws
the second net of the pair as the reflection of the first.

======  ===========================  ============================
Column  Left of the axis (negative)  Right of the axis (positive)
======  ===========================  ============================
0       TAIL, CD (``selector_x``)
1       S, VM                        SB, VM
2       CA, DXB                      CB
3       OUTP                         OUTN
4       VSS shield                   VSS shield
5       INP                          INN
======  ===========================  ============================

TAIL, S, SB and DXB leave the switch array downwards, and CA, CB and CD leave it upwards. In
``selector_x`` the gate of switch A (tied to VSS) takes column -1 and DX takes column 1 below
the array, and VM takes both columns above it.

Three choices keep the inputs from coupling into the outputs, because a capacitance from an
input to the output on its side adds the same vector at every code and moves the phase of
every table entry:

- A grounded Metal3 column runs between each input column and the output column on its side,
  from the first ring that either reaches up to the top edge, with a via stack to the ring
  Metal1 on both sides of every ring it crosses.
- Pair B is drawn upside down, with its gates below its row. The gate straps of pair A then
  face those of pair B across the gap between the rings. In the upright stack the outer gate
  strap of pair A (INN) faced the outer drain strap of pair B (OUTP) over the whole row, and
  that alone gave 0.04 fF in ``selector_w1`` and 0.17 fF in ``selector_w4``.
- The midpoint resistors of ``selector_x`` sit below the dump pair, where no output column
  passes them. Their bodies carry the input. The dump pair is drawn upside down too, so that
  VM reaches its gates from below on columns -1 and 1, while CD passes between them on the
  axis.

Layout check
------------

``make check-layout`` reads each GDS with the record that the generator writes beside it. It
fails when an instance of the record is missing, extra or renamed, when device shapes lie in
the top cell (a flattened copy), when a pair or array is not enclosed by its own closed ptap
ring tied to VSS, or when the two nets of a matched pair (INP and INN, OUTP and OUTN) are not
mirror images.

Inside an A B B A pair the two nets can never be mirror images, because net A joins the two
outer halves and its reflection lands on itself. The mirror rule is therefore exact outside
the pair and array instances and outside any crossover box the record names. Inside them, the
two nets must agree within 5 % in a geometric estimate of wiring capacitance to substrate and
of wiring resistance, from the kit's per-layer coefficients. Our pairs leave every net at
mirrored columns, so the selector cells need no crossover box.

A cell that places whole cells, such as the rotator core, is judged the same way. Its record
lists each placed cell by name with its count, and the check takes the primitives of every
placement from that cell's own record. A net may be matched with itself, and must then be its
own mirror image. The inner nets of such a cell are named by points on their Metal3 in the
record, never by the labels inside the placed cells. ``doc/rotator_core.rst`` describes the
core's record.

Input-to-output coupling
------------------------

``make coupling`` reads the flat netlists that ``signoff extract`` writes into
``build/extracted`` and forms the differential coupling of every cell,

    C_diff = [C(INP, OUTP) + C(INN, OUTN) - C(INP, OUTN) - C(INN, OUTP)] / 2.

It fails when the magnitude is over 0.2 fF, unless ``signoff/pending`` lists the cell as
``serac:miss:coupling_CELL``, and it also fails on such a row for a cell within budget.
``make check`` runs it after the tests. This release gives these figures (all four, in fF):

=============  ===========  ===========  ===========  ===========  ========
Cell           INP-OUTP     INN-OUTN     INP-OUTN     INN-OUTP     C_diff
=============  ===========  ===========  ===========  ===========  ========
selector_w1    0.0877       0.0546       0.0737       0.0784       -0.0049
selector_w2    0.1301       0.0807       0.1126       0.1080       -0.0049
selector_w4    0.1868       0.1117       0.1683       0.1401       -0.0049
selector_x     0.0987       0.0695       0.0887       0.0894       -0.0049
=============  ===========  ===========  ===========  ===========  ========

Before the redraw the same figure was 1.17 fF for ``selector_w1`` and 3.31 fF for
``selector_x``. Without the shield columns alone it is 0.40 fF for the weighted cells and
0.69 fF for ``selector_x``, which the planted fault ``input_shield_removed`` shows.

``tests/test_coupling_ac.py`` holds the figure against a second calculation. It runs the
extracted ``selector_w1`` in ngspice .ac at 2 GHz, with an ideal 62.5 uA tail and 400 Ohm
loads at tt, once with S high and once with SB high. The half-sum of the two gains is the
part that does not follow the code, and a direct capacitance puts j omega C_diff R_L there.
The drawn cell couples too little for a ratio to mean much, so 1 fF is added to a copy of the
netlist between INP and OUTP and between INN and OUTN (and then crossed), and the same copy is
read and simulated. The test asks for agreement within 20 %:

==========================  ==============  ==============
Copy of ``selector_w1``     Netlist, fF     .ac, fF
==========================  ==============  ==============
as extracted                -0.0049         -0.0180
1 fF added straight         0.9951          0.9732
1 fF added crossed          -1.0049         -1.0091
==========================  ==============  ==============

The bare cell gives -0.018 fF in .ac against -0.005 fF of wiring. We have not traced the
other 0.013 fF, and the test holds the .ac figure to the same 0.2 fF budget.

Schematic check
---------------

``tests/test_selector_sim.py`` runs each cell's schematic in ngspice 45 at tt and 27 C with an
ideal 62.5 uA tail sink, ideal 400 Ohm loads to 1.2 V and the inputs at a 1.0 V common mode.
These are the figures of that run:

===================================  ====================  ==================
State                                v(OUTP, OUTN) / v_id  Output common mode
===================================  ====================  ==================
``selector_w1``, S high (+1)         -0.10531              1.187500 V
``selector_w1``, SB high (-1)        +0.10531              1.187500 V
``selector_x``, DX high (-1)         +0.10531              1.187500 V
``selector_x``, DXB high (0)         0.00000               1.187500 V
===================================  ====================  ==================

The conducting pair device has gm = 0.265 mS and gds = 13.1 uS at 31 uA, so the hand
calculation gm (R_L || r_o) gives 0.1053 and gm R_L alone gives 0.1059. Note that the plan's
budget assumed 0.31 mS and a unit gain of 0.125. At tt the unit gives 16 % less, which the
smallest table code must absorb when the loads are sized.

Sign-off
--------

``signoff run signoff/rotator.toml`` passes DRC, LVS (ports, devices and sizes) and
extraction on all four cells, and its faults check catches the three planted faults:
``guard_ring_deleted`` fails ``make check-layout``, ``metal2_spacing_cut`` fails the kit's
DRC (rule M2.b) and ``input_shield_removed`` fails ``make coupling``. The dummies are shorted
devices, so LVS drops them and the schematics leave them out. The run of this release
reports these figures:

=============  ==========  =====================
Cell           Area, um2   Wiring capacitance, fF
=============  ==========  =====================
selector_w1    148.6       29.8
selector_w2    233.5       45.6
selector_w4    386.4       80.4
selector_x     388.6       63.3
=============  ==========  =====================

The shields cost wiring capacitance. In ``selector_w1`` the outputs now carry 7.1 fF (OUTP)
and 8.0 fF (OUTN) of wiring, against 6.0 fF and 6.8 fF before the redraw, and the whole cell
29.8 fF against 24.1 fF. The two outputs differ by 0.9 fF, as they did before, mostly in
their coupling to the pair sources (2.86 fF from OUTN to CB against 1.69 fF from OUTP to CA).
The CB column runs beside the OUTN column through pair A on its way to pair B, while the CA
column stops below pair A. A trial build of ``selector_w1`` with CA and CB on columns -1 and
1, not kept because VM takes those columns in ``selector_x``, gave 1.97 fF from OUTN to CB
against 1.52 fF from OUTP to CA, so that column accounts for about 0.7 fF of the difference.
The difference is the same at every code and is left for the assembled core, where the phase
bench sees it.

The spec rows wait for the assembled rotator and its benches, so the verdict stays
``SIGNOFF OPEN`` with the rows listed in ``signoff/pending``.
