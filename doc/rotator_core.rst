Rotator core
============

The cell ``rotator_core`` is the rotator without its comparator. It holds both axes of selector
cells, the tail array that biases them, the loads that sum their currents, the code drivers
that turn the ten code bits into select lines, and a common-mode sense for the tail array's
replica. It takes the I and Q inputs, the code bits and the bias current, and gives the
differential output that drives ``cml2cmos``.

The summing core ``rotator_sum`` (``templates/rotator.spice.j2``) holds the same selector cells
and loads, with the tails and select lines as ports. It stays in use for the sign test and the
output amplitude bench, which drive those ports with ideal sources.

Schematic
---------

The schematic is ``templates/rotator_core.spice.j2``, rendered from ``cells/rotator_core.toml``
by ``serac.build.render_netlist("rotator_core", "rotator_core", folder)``. The rendered netlist
holds the ``rotator_core`` subcircuit alone. The benches and the sign-off LVS find the
subcircuits of the other cells in their own netlists.

=================  =========  =======================================================
Port               Direction  Description
=================  =========  =======================================================
IP, IN             in         I input, differential, common mode 1.0 V
QP, QN             in         Q input, the same levels, Q lagging I by 90 degrees
DI0 to DI4         in         I code, CMOS levels, D[0] to D[4] of ``doc/code_table.rst``
DQ0 to DQ4         in         Q code, the same encoding
IBIAS              in         bias current, 25 uA sunk into the block
OUTP, OUTN         out        differential output
VDD, VSS           supply     1.2 V and ground
=================  =========  =======================================================

Each axis has six selector cells on the axis input and on OUTP and OUTN, with the axis letter A
being I or Q:

========  ===========  ==========  ==================  ===========================
Instance  Cell         Tail        Select lines        Weight
========  ===========  ==========  ==================  ===========================
XA0       selector_w1  TA0         SA0, SBA0           1
XA1       selector_w2  TA1         SA1, SBA1           2
XA2       selector_w4  TA2         SA2, SBA2           4
XA3A      selector_w4  TA3A        SA3, SBA3           8, with XA3B
XA3B      selector_w4  TA3B        SA3, SBA3           8, with XA3A
XAX       selector_x   TAX         DXA, DXBA           -1, or dumped
========  ===========  ==========  ==================  ===========================

The tail array ``XTA`` drives the twelve tail nets (TI0 to TIX, TQ0 to TQX) from IBIAS, the loads
``XL`` sit between VDD and the outputs, and the code drivers ``XCD`` take DI0 to DQ4 and drive
the twenty select nets (SI0, SBI0 to SI3, SBI3, DXI, DXBI and the same for Q). The only other
inner net is VCM.

Common-mode sense
~~~~~~~~~~~~~~~~~

The tail array's reference leg has a replica of a pair source, so that the reference sees the
tails' drain voltage (``doc/tail_array.rst``). The replica pair's gate must therefore sit at the
input common mode. The core has no VCM port, so it makes VCM from its inputs: one rppd resistor
from IP to VCM and one from VCM to IN, and the same pair across QP and QN. Each is 0.5 um by
20 um (``[vcm]`` in ``cells/rotator_core.toml``, about 10.5 kOhm) with its third terminal on
VSS, as the -1 cell's midpoint resistors are written. The differential signal of each axis
cancels at its midpoint, and the replica gate draws no current, so VCM is the mean of the four
inputs. An axis input sees 21 kOhm differential from the sense beside the 10.7 kOhm of the -1
cell's midpoint.

``tests/test_core_schematic.py`` renders the netlist and checks the ports in their order, every
subcircuit instance against the tail groups of ``cells/tail_array.toml``, the bits of
``cells/code_drivers.toml`` and the selector weights, the summed weight on every select pair
(SA3 and SBA3 on both weight-4 cells), the four sense resistors and their sizes, and that no port
or inner net is left open. Planted wiring errors in a copy of the netlist, such as S and SB of
XI3B swapped, must be found.

First schematic run
-------------------

``benches/core_schematic.sp.j2`` runs the rendered core with every cell's schematic netlist in
ngspice 45, at tt (mos_tt, res_typ) and 27 C. The bench has ideal sources only: VDD at 1.2 V,
25 uA from VDD into IBIAS (the reference current of ``cells/tail_array.toml``), the inputs at
1.0 V with a unit differential .ac signal on each axis (I at 0 degrees, Q at -90 degrees), and
the code bits as DC sources at 0 or VDD. One ngspice session sets the bits of each of the 32 table entries with
``alter`` and runs .ac at 2 GHz, and at entry 1 also an operating point and .ac at 1 kHz. The
output has no wiring capacitance beyond the devices' own.

The figures below come from ``pytest -s tests/test_core_schematic.py`` on this commit. The
amplitudes are the .ac output for 200 mVpp differential on each axis.

================================  ==============================  =========================
Figure                            tt, 27 C                        Limit
================================  ==============================  =========================
max abs(IPE)                      0.120 deg (entry 19)            3.0 deg
max abs(DPE)                      0.180 deg (entry 20)            3.0 deg
P(2) - P(1)                       +11.310 deg                     +11.25 deg within 0.5 deg
largest residual from the model   3.5e-7 deg                      0.5 deg
smallest output at 2 GHz          177.2 mVpp (entry 27)
largest output at 2 GHz           208.5 mVpp (entry 2)
output at 2 GHz, entry 1          190.8 mVpp
output common mode, entry 1       0.888 V
VCM, entry 1                      1.000 V
supply current into VDD, entry 1  2.023 mA (2.048 mA with IBIAS)
================================  ==============================  =========================

The IPE and DPE limits are the rows ``ipe_max`` and ``dpe_max`` of
``signoff/rotator.limits.toml``, and the model comparison removes a common offset of
-12.63 degrees, as for the summing core. Both phase errors equal those of the ideal table
(``doc/code_table.rst``). The schematic has no mismatch, every tail is an exact multiple of the
unit, and every selector cell is a scaled copy of the unit at the same current density, so the
tails see one drain voltage and the weights stay binary. Weight errors come with mismatch and
extraction, which this run does not include. Nor does it include the corners.

Two figures are held against a second calculation. At entry 1 each output has 32 conducting
pair devices, and the test computes gm / (1/R_L + 32 gds) from the operating point of one of
them (gm = 0.2637 mS, gds = 16.85 uS) and R_L = 308.3 Ohm from the loads' DC drop. This gives
0.06971 per unit weight against 0.06971 from the bench at 1 kHz, and the test allows 1 %. The
supply current is held within 5 % of 32 unit tails of 62.5 uA (2.000 mA), and is 1.1 % above
it. The gain per unit weight at 2 GHz (0.06815 at entry 1) is 0.5 % above the summing core's
0.0678 with ideal tails of exactly 62.5 uA, as a gm that goes with the square root of the 1.1 %
more current would give.

The amplitudes leave out the wiring. With the cells' extracted wiring, the output bus and the
comparator input the smallest code gives about 110 mVpp at 2 GHz, below the 250 mVpp budget
(``doc/output_amplitude.rst``, ``serac:miss:output_amplitude``).

Every operating point of this bench, like those of the summing core's bench, converges through
gmin stepping. During the plain Newton attempt before it, the kit's r3_cmc model prints "voltage
is greater than specified by vmax" for the VCM end of each sense resistor, twice an operating
point. The solution itself has VCM at 1.000 V.

Layout
------

.. image:: rotator_core.png
   :width: 100%

``serac/cells/rotator_core.py`` draws the core from ``cells/rotator_core.toml`` and from the
generators of the cells it places, which it runs again into the same layout. The picture is
drawn from the GDS by ``make pictures``. The core is 288.1 um by 156.9 um, and the sign-off
gives its area as 44,959 um2.

Floorplan
~~~~~~~~~

The tail array sits on the vertical axis of the core. The I selector cells sit on its left
and the Q cells on its right, where each is the same cell placed as its mirror image, so the
two axes see the same wiring. The top edges of all twelve selector cells are in line, which
keeps every output column short. The loads sit on the axis above the output lines, and the
code drivers on the bottom edge, where the clocked logic will abut. The common-mode sense is
drawn as two rppd pairs in rings of their own, the I pair above the left half of the tail
array and the Q pair, its mirror image, above the right half.

The selector cells of one axis are placed from the tail array outwards in the order of
``[floorplan] order``. The weight-4 cell sits between the two weight-4 cells of weight 8, so
that weight 8 and weight 4 share one centroid, and the small weights sit furthest from the
loads, where the output lines add the most resistance in series.

========  ===========  =======================
Tail      Cell         Centre of the I cell
========  ===========  =======================
TI3A      selector_w4  -46.08 um
TI2       selector_w4  -68.64 um
TI3B      selector_w4  -91.20 um
TI1       selector_w2  -109.44 um
TI0       selector_w1  -120.96 um
TIX       selector_x   -131.04 um
========  ===========  =======================

Every cell centre is a whole number of track pitches (0.48 um) from the axis, so every
column of every cell lies on one grid and the router's spacing check covers them all.

Lines over the selector cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inputs and the outputs run as Metal2 lines across the top edges of the selector cells,
with grounded Metal2 shields between them, so no input runs beside an output. Each cell's
Metal3 columns go up to their line with one Via2 cut (two for the outputs). Both input columns
of a cell reach the upper input line and both output columns reach the upper output line, so
the two nets of each pair cross the same lines. The I input lines run from the I ports on the
left edge to the I sense pair, and the Q lines are their mirror image.

==================  ==========  =========  =================================
Line                Lower edge  Width      Nets
==================  ==========  =========  =================================
first shield        0.3 um      0.5 um     VSS
lower input         1.3 um      1.0 um     IP on the left, QP on the right
upper input         2.8 um      1.0 um     IN on the left, QN on the right
second shield       4.8 um      0.5 um     VSS
lower output        6.3 um      1.0 um     OUTP, across the core
upper output        9.3 um      1.0 um     OUTN, across the core
third shield        11.3 um     0.5 um     VSS, under the loads
==================  ==========  =========  =================================

The heights are above the cells' top edge. The first shield is there because the drain and
source straps of each cell's upper pair run 1.3 um to 2.5 um under that edge. In a first draw
without it the lower input line coupled to them, and ``make coupling`` gave 0.77 fF an axis,
nearly all of it from IP to OUTP. The two output lines are 2 um apart, so their mutual
capacitance, which the differential signal sees twice, stays small. The loads' output columns come down through the
third shield to the output lines, OUTP on the left of the axis and OUTN on the right, each
crossing the other's line. That junction is the core's one crossover box.

Tails, selects and bias
~~~~~~~~~~~~~~~~~~~~~~~

The twelve tails leave the tail array at its bottom edge and the twenty selects leave the
code drivers at their top edge. Between the two runs a channel of Metal2 rows at the track
pitch, one row a net, the I nets on the left of the axis and the Q nets on the same rows on
the right. A Metal3 column rises from each row to the cell that takes the net. S and SB of
weight 8 each reach both weight-4 cells of their bit from one row. The lowest row takes IBIAS
from the tail array's top edge, down a free column between the tail array and the first I
cell, out to the bottom edge left of the drivers. The replica's VDD takes the mirrored column
on the right to the lower VDD strap. VCM runs on one Metal2 row above the tail array, from
both sense pairs to the replica's gate.

Supplies
~~~~~~~~

VDD and VSS come in on a Metal3 frame, 2 um wide, down both sides of the core, VSS inside
VDD. Metal4 straps, 3 um wide, join the frame across the core: VDD above the loads and above
the drivers, VSS under the drivers, across the tail array and across the lower ends of the
selector cells' ring columns. The three shields join the VSS frame through Via2 arrays.

The 2 mA of the loads flows from the VDD frame through the upper strap into the loads, and
back from the tail array through its strap to the VSS frame. The kit's technology LEF allows
2 mA/um of average DC current in Metal2 to Metal4 and 0.4 mA a cut in Via1 to Via3. A 3 um
strap carries 6 mA and a 2 um frame column 4 mA. Every junction on that path has at least 10
Via3 cuts (4 mA), which ``tests/test_rotator_core.py`` counts in the drawn GDS. The output
lines carry at most 0.5 mA each side of the axis at 1 um (2 mA). The tail and select columns
carry at most 250 uA at 0.2 um (0.4 mA), with one Via2 cut (0.4 mA).

Layout check
~~~~~~~~~~~~

The record of the core lists the cells it places by name and count (kind ``cell``), and the
check reads each cell's own record beside it. Every pair, array, mirror, load pair and PMOS
block inside those cells, at every placement, must sit in its own closed ring. Net names come
only from the core's own labels (its ports) and from points the record gives on the Metal3 of
the inner nets (the tails and the selects), never from the labels inside the placed cells.
The matched pairs are IP with QP, IN with QN, each DI with its DQ, each tail with its twin and
each select with its twin, all mirror images about the core's axis outside the primitives
and the crossover box. OUTP and OUTN are each matched with themselves, so each must be its own
mirror image. ``tests/test_layout_check_assembled.py`` draws the core and checks that it passes,
that its tail mirror is measured under the core's names, and that it fails with the Q
``selector_w2`` moved by one grid step (5 nm) either way and with the OUTP line cut at the
axis. The check does not compare a placed cell with the separately drawn GDS of that cell.
Both come from the same generator and parameter set, and LVS of the core holds the devices.

Extraction and coupling
~~~~~~~~~~~~~~~~~~~~~~~

The sign-off extracts the core with ``parasitics = "c"``, because its phase and dc benches run
every code at every corner and sample, which the rc extraction cannot serve in CI time
(``doc/core_benches.rst``). The rc extraction still serves: ``signoff extract
signoff/rotator.toml rotator_core -D core_parasitics=rc`` gives 15,246 resistors, and
LVS of that netlist matches. The coupling figures below come from ``make coupling`` and the
wiring figures from ``pytest -s tests/test_rotator_core.py``, both on the c extraction, and the
rc extraction of the core's landing commit gave the same to the last digit shown.

==========================================  ===================  ===========
Figure                                      Value                Limit
==========================================  ===================  ===========
C_diff, I axis (IP, IN to OUTP, OUTN)       -0.030 fF            1.5 fF
C_diff, Q axis                              -0.030 fF            1.5 fF
wiring on OUTP, all of it                   226.4 fF
wiring on OUTN, all of it                   235.2 fF
of which the core adds to the cells'        48.3 fF, 47.8 fF
OUTP to OUTN                                72.1 fF
==========================================  ===================  ===========

``make coupling`` merges the nodes that the wiring resistance splits each net into, then forms
the figure of the selector cells for each axis. Each axis shows the sum of its six cells' own
figures (-0.0296 fF), which ``tests/test_rotator_core.py`` holds within half of it. The core
adds 48 fF to each output beyond the cells' own wiring, against the 41 fF that the output
amplitude study assumed for the bus. OUTN carries 8.8 fF more than OUTP, which comes from the
selector cells themselves: the test holds what the core adds to be the same on both outputs
within 1 fF.

The extracted netlist is heavy to simulate, because every code needs its own operating point.
The phase and dc benches that run it in the sign-off, with their costs and figures, are in
``doc/core_benches.rst``.

The fault ``weight8_select_swapped_layout`` joins S and SB of weight 8 to the second weight-4
cell of each axis the wrong way round in the generator alone, and ``signoff run`` checks that
LVS fails on it.
