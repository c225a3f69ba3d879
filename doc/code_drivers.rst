Code drivers
============

The code drivers turn the ten code bits from the clocked logic (DI0 to DI4 and DQ0 to DQ4)
into the twenty complementary select lines of the rotator core. Bits 0 to 3 of an axis give
S and SB of the weight-1, weight-2, weight-4 and weight-8 selectors, and bit 4 gives DX and
DXB of the -1 cell. S equals the bit and SB its complement, as in the code table.

Every bit has three inverters drawn from the kit's sg13_lv_nmos and sg13_lv_pmos. The SB
inverter takes the bit and drives SB. A small splitter inverter also takes the bit, and its
output drives the S inverter, which drives S. No standard cell is used inside the cell.

Make before break
-----------------

When a bit changes, one tail switch turns on and the other turns off. If the falling select
drops before the rising one has come up, both switches are open for a moment and the ideal
tail current has nowhere to go, so the tail node falls towards ground and the pair sources
with it. We therefore require S and SB to cross above half the supply on both edges, so that
the switch that turns on already conducts when the other lets go.

The S path has one inverter more than the SB path, so without care S lags SB on both edges.
On a falling bit that is harmless, because SB rises first. On a rising bit it is the wrong
way round, and this is the edge that sets the sizes. Two skews put the rising select first
on both edges:

- The output inverters have a strong pull-up and a weak pull-down (0.8 um against 0.2 um per
  unit of load). A select rises several times faster than it falls, and the falling one
  leaves the rail slowly.
- The splitter has a strong pull-down and a weak pull-up (1.2 um against 0.3 um per unit). Its
  switching threshold sits low and that of the SB inverter high. On a rising bit the splitter
  trips first, so S starts up before SB starts down. On a falling bit the SB inverter trips
  first and the splitter late, which delays the fall of S.

A plain chain (the bit into the SB inverter, SB into the S inverter) was not kept. There S
cannot start until SB has fallen past the S inverter's threshold, so on a rising bit the
crossing lands near that threshold whatever the skew.

A cross-coupled pair of NAND gates would order the edges by logic instead of by delay. The
skewed inverters cross above 0.74 V at every point we ran, extracted and at the smallest load
included, so the simpler circuit is kept.

Ports
-----

==============================  =========  ====================================================
Port                            Direction  Description
==============================  =========  ====================================================
DI0 to DI4, DQ0 to DQ4          in         code bits of the I and Q axes, CMOS levels
SI0 to SI3, SBI0 to SBI3        out        selects of the I weights 1, 2, 4 and 8, S equals the bit
DXI, DXBI                       out        -1 select of the I axis and its complement (bit 4)
SQ0 to SQ3, SBQ0 to SBQ3        out        the same for the Q axis
DXQ, DXBQ                       out        the same for the Q axis
VDD, VSS                        supply     1.2 V and ground, also the wells and the substrate
==============================  =========  ====================================================

The subcircuit ``code_drivers`` lists the ports in this order: the ten bits (I then Q), the
twenty selects in the order of the summing core's ports (S then SB for each bit, I then Q),
then VDD and VSS.

Sizes
-----

The layout generator and the schematic template read the same parameter set. Widths are given
per unit of load, and a unit is the switch gate of a weight-1 selector, two halves of 1 um by
0.13 um. Bit 3 drives the switches of two weight-4 cells, so it has 8 units. Bit 4 drives
switch B (DX) and the dump switch (DXB) of the -1 cell, one unit each. A test checks the units
of every bit against the switch widths and weights of the selector cells.

==========  =====  ============  ============  ============  =============
Bit         Units  Output PMOS   Output NMOS   Splitter P    Splitter N
==========  =====  ============  ============  ============  =============
0           1      0.8 um, 1 f   0.2 um, 1 f   0.3 um, 1 f   1.2 um, 1 f
1           2      1.6 um, 2 f   0.4 um, 1 f   0.6 um, 1 f   2.4 um, 2 f
2           4      3.2 um, 4 f   0.8 um, 1 f   1.2 um, 2 f   4.8 um, 4 f
3           8      6.4 um, 8 f   1.6 um, 2 f   2.4 um, 4 f   9.6 um, 8 f
4 (DX)      1      0.8 um, 1 f   0.2 um, 1 f   0.3 um, 1 f   1.2 um, 1 f
==========  =====  ============  ============  ============  =============

Widths are totals and f counts the fingers. Every length is 0.13 um. The two output inverters
of a bit have the same sizes. A bit presents 2.5 um of gate width per unit to the clocked
logic, 20 um for bit 3.

The sizes come from probe decks run while the circuit was chosen. They are not in the
repository, and the figures below come from the switch bench.

Switch bench
------------

The switch bench is an ngspice deck that runs the drivers' netlist (the schematic, or the
extracted one) with the selector schematics of one bit on its S and SB lines. Each selector
sits between ideal 400 Ohm loads to VDD and an ideal tail sink of its weight times 62.5 uA,
with both inputs at 1.0 V. An sg13g2_inv_1 from the kit's standard cells drives the bit from a
pulse with 50 ps edges. The bit rises at 1 ns and falls at 4 ns, and every other input is held
low. The deck prints the voltage where S and SB cross after each edge, and how far each tail
falls below its level just before the edge.

The bench's own bit is bit 3. It has the heaviest load and the largest tail current (two
cells of 250 uA), and its 20 um of input gate gives the slowest edge from the standard cell.
Bit 0 has the least margin, because its small devices see their own drain and wiring
capacitance as a larger part of the load, so CI runs both.

The judgement reads the printed figures and fails unless both crossings lie above half the
supply, 0.6 V at 1.2 V. It reports the lower crossing and the edge that gave it. A missing or
unreadable figure, an error line from ngspice, or a crossing that lies outside its own half
period fails too.

``python3 -m serac.drivers --bit B --corner C --temperature T --supply V`` runs one point on
the schematic, and ``--netlist build/extracted/code_drivers.spice`` runs it on the extracted
drivers. The test module of the code drivers runs bits 3 and 0 at tt, 27 C and 1.2 V on both
netlists in CI. The other points were run once outside CI with the same command, for every
bit on both netlists. These are the crossings of that run, in V, rising bit first:

===================  ==============  ==============  ==============  ==============
Point                Bit 3           Bit 3 extr.     Bit 0           Bit 0 extr.
===================  ==============  ==============  ==============  ==============
tt, 27 C, 1.2 V      1.112 / 1.132   1.098 / 1.148   0.837 / 1.142   0.770 / 1.170
mos_ss, 27 C, 1.2 V  1.105 / 1.139   1.089 / 1.159   0.859 / 1.151   0.796 / 1.182
mos_ff, 27 C, 1.2 V  1.122 / 1.134   1.112 / 1.144   0.834 / 1.146   0.763 / 1.160
ss, -40 C, 1.14 V    1.046 / 1.090   1.028 / 1.110   0.803 / 1.101   0.742 / 1.129
ff, 125 C, 1.26 V    1.188 / 1.193   1.185 / 1.204   0.905 / 1.201   0.835 / 1.214
===================  ==============  ==============  ==============  ==============

Bits 1, 2 and 4 lie between. The lowest crossing of that run over all bits and points is
0.742 V, bit 0 extracted at ss, -40 C and 1.14 V, against a limit of 0.57 V there.

The tail dips in the same run are 12 mV to 17 mV after a rising bit 3 and 23 mV to 31 mV after
a falling one. Bit 0 dips most, 36 mV to 51 mV on the schematic and 52 mV to 108 mV extracted
(the larger figure at ss, -40 C and 1.14 V). With an ideal sink the tail node holds only the
switches' source capacitance, so even a short overlap moves it. In the block the tail
transistor's drain adds to that node, and the dip will be smaller there.

Layout
------

The cell runs along the bottom edge of the block, 78.9 um wide and 9.2 um tall (signoff gives
an area of 711.5 um2). The I bits lie left of the cell axis and the Q bits are their mirror
image on the right. From the axis outwards come bits 0, 1, 2, 3 and 4, and every bit has three
slots, the SB inverter, the splitter and the S inverter. A slot holds the NMOS and the PMOS of
one inverter, one above the other.

The NMOS of an axis form one row in its own closed ptap ring, tied to VSS. The PMOS form a row
above it in a closed ntap ring (Activ with nSD, contacts and Metal1) that sits in an NWell
covering the ring and all inside it, tied to VDD. The PMOS row is drawn upside down, so that
its gates face the NMOS gates across the gap between the rings. The rings of I and Q share
their side on the axis, where a wide Metal3 column ties VSS (down to the bottom edge) and VDD
(up to the top edge) through via stacks.

Each device is one kit PCell. Its fingers share a poly bar beyond the Activ with a contact on
every finger, and a Metal1 bar takes the gate up to a Metal2 strap. The drains rise through
Via1 to a Metal2 strap across the device, and the sources run on Metal1 straight into the
ring's Metal1. Each net of a slot leaves on its own Metal3 column of the 0.48 um track grid.
The bit enters at the bottom edge on the SB inverter's gate column, and a Metal2 jumper below
the ptap ring carries it to the splitter's gate column. The splitter's drain column and the S
inverter's gate column are joined by a Metal2 jumper between the rings. S and SB run up from
the NMOS drains through the PMOS drains to the top edge. Every port has a Metal3 label in the
top cell.

``make check-layout`` checks the cell like the others. The NMOS rows are recorded as arrays,
which must sit in their own closed ptap rings tied to VSS. The PMOS rows are recorded as
``pmos`` blocks, and the check's ntap ring rule asks that each one lie in its own closed ring
of Activ with nSD in NWell, that the ring and everything inside it be NWell, and that the
ring's contacts sit under Metal1 on the net labelled VDD. The I and Q nets of every bit (the
bit, S and SB) are matched pairs and must be exact mirror images. The tests of the layout
check delete the ntap ring of one axis, open it, turn it into a ptap ring, cut its VDD via and
draw one ring around both axes, and each of these fails.

Sign-off and wiring
-------------------

``signoff run signoff/rotator.toml --only drc,lvs,pex`` passes on the cell. LVS matches 60
devices and 42 nets, the fingers of each device merged, and extraction reports 95.9 fF of
wiring capacitance for the whole cell. These are the wiring capacitances of
the select nets in the extracted netlist (``make extracted``, then
``python3 -m serac.drivers --extracted build/extracted/code_drivers.spice``), where C(net) sums
every capacitor with one end on the net. The Q nets carry the same figures, and a test holds
every I net and its Q twin within 1 %.

=====  =====  ========  =========  ============
S      SB     C(S), fF  C(SB), fF  C(S, SB), fF
=====  =====  ========  =========  ============
SI0    SBI0   1.569     1.365      0.036
SI1    SBI1   1.414     1.619      0.023
SI2    SBI2   1.741     1.843      0.016
SI3    SBI3   2.581     2.685      0.000
DXI    DXBI   1.403     1.330      0.036
=====  =====  ========  =========  ============

This is the wiring inside the cell only. The route from the top edge up to the selector cells
belongs to the assembled block and will add to it.
