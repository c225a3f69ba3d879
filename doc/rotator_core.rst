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
