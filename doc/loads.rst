Output loads
============

Each output of the rotator core has one rppd load to VDD. The cell ``loads`` holds both: every
load is two segments of 2 um by 4.5 um in parallel (about 310 Ohm), and the four segments are interdigitated
A B B A (A to OUTP, B to OUTN), with a dummy segment at each end, in a closed ptap ring of
their own. Both loads then share one centroid, so a gradient of sheet resistance across the
cell moves them together, and each segment has a neighbour on both sides. The sizes are in
``cells/loads.toml``, which the layout generator (``serac/cells/loads.py``) and the schematic
template (``templates/loads.spice.j2``) both read. The templates of the summing core and of the
assembled core (``rotator_sum`` and ``rotator_core``) instantiate the cell.

Ports
-----

======  =========  ===========================================================
Port    Direction  Description
======  =========  ===========================================================
OUTP    out        load of the outputs that pair A drives straight, bottom edge
OUTN    out        load of the other output, bottom edge, mirrored about the axis
VDD     supply     top of every segment, top edge on the axis
VSS     supply     guard ring and dummies, on grounded columns over the ring's sides
======  =========  ===========================================================

Resistance
----------

A segment is ``rsh * l / w`` plus a head resistance of ``rzspec / w`` at each end, from the
kit's rppd model (``rsh_rppd`` = 260 Ohm per square at res_typ, 234 at res_bcs and 286 at
res_wcs, and ``rzspec`` = 35 Ohm um). Two segments in parallel then give 310.0 Ohm at res_typ.
``tests/test_loads.py`` reads both values from the kit's model files, runs the loads alone in
ngspice .op with 1 mA drawn from each output (16 unit currents, the core's operating point),
and requires the two to agree within 5 %. A factor of 2 and a wrong segment count both fail
the same judgement in the tests. This commit's run gives:

=========  ==========  =========  ======
Corner     ngspice     By hand    Error
=========  ==========  =========  ======
res_typ    308.26 Ohm  310.0 Ohm  -0.56 %
res_bcs    279.18 Ohm  280.8 Ohm  -0.56 %
res_wcs    337.33 Ohm  339.3 Ohm  -0.56 %
=========  ==========  =========  ======

The res_typ row is the test. The other two rows come from the same deck run once at those
corners outside the tests. Each segment carries 0.5 mA, or 0.25 mA per um of width, against
the 1.2 mA per um that the kit's PCell parameters give for rppd (``ipspec``).

Layout
------

``serac/primitives/rppd_pair.py`` draws the load pair. The segments stand on a pitch of the
segment width plus 0.94 um, and those right of the axis are mirrored. Every top head joins a
Metal2 strap that leaves on a 2 um Metal3 column on the axis. The bottom heads run down on
1 um Metal1 past two 1 um Metal2 straps, OUTP above and OUTN below, and each lands on its own
strap through an array of cuts. The stubs of A pass under the OUTN strap as the stubs of B
pass under the OUTP strap, and both output columns reach up over the other strap, so the two
outputs see the same wiring. OUTP and OUTN leave downwards on Metal3 columns three track
pitches either side of the axis, towards the output bus of the core. The dummies have both
heads on the ring's Metal1.

The wiring is wide because each output carries about 1 mA. We did not read the kit's
electromigration limits for the metals (the process specification could not be read as
text on this machine), so the 1 um and 2 um widths are a customary margin, not a checked one.

The cell measures 20.2 um by 11.4 um. It is a ``[[cell]]`` of ``signoff/rotator.toml`` and
passes DRC, LVS and extraction there. The extracted netlist of this commit holds these wiring
capacitances on the outputs:

===============  ========
Pair of nets     fF
===============  ========
OUTP to OUTN     2.12
OUTP to VSS      1.70
OUTN to VSS      1.97
===============  ========

The rest of each output's 2.1 fF goes to the segments' bodies, VDD and the ring. With 7.4 um
segments a grounded Metal2 strap between the two output straps was tried. It cut OUTP to OUTN
from 2.12 fF to 1.15 fF but raised each output to VSS from about 1.9 fF to 4.5 fF, so the
capacitance that the differential output sees grew by about 0.8 fF a side, and the shield was
taken out again.

Layout check
------------

``make check-layout`` knows the load pair as an instance of kind ``resistors``. Besides its
own closed ring tied to VSS, it traces every rppd segment on the drawn layout: the PolyRes
body is the segment, and each head (the poly beyond it) is followed through its contacts and
the metal to a labelled net. Segments with both heads on VSS are dummies, and the segments
that join the same two nets form one load. The check fails when the row does not end in a
dummy on each side, when a load's centroid misses the row's centre by more than one database
unit, when the row is off the cell axis, or when OUTP and OUTN have loads of a different count
or size of segments. ``tests/test_loads.py`` draws the cell with the orders A A B B and
A B A B and requires the check to fail on both.

Sizing the loads against the output amplitude
---------------------------------------------

The loads were sized for the output at the smallest-amplitude table code (amplitude 13) at
2 GHz with 200 mVpp on each axis, which must stay above 250 mVpp at tt, mos_ss, mos_ff,
res_low and res_high, while the pair drains stay 0.1 V above saturation at the largest code.
At 2 GHz the output sees the gm of the conducting pairs against the load, the pairs' own
conductance and the capacitance on each output, so the gain per unit weight can never exceed
gm / (2 pi f C).

The capacitance is where the plan's budget does not hold. The extracted selector cells alone
hold 114 fF from OUTP to other nets (124 fF on OUTN) and 60 fF between the outputs, summed over
the twelve cells of the core, most of it in the drain straps of the pairs (OUTP to OUTN 7.1 fF
and OUTP to the pair's source 5.3 fF in one ``selector_w4``). The differential output sees the
coupling between the outputs twice, so the cells alone put about 235 fF on each output, beside
about 66 fF of device capacitance. The plan's budget was 120 fF in all. The output amplitude
bench (``doc/output_amplitude.rst``) adds a bus and the comparator's input and gives the
figures of the chosen loads at the five corners.

Before that bench existed, the choice was made with probe decks outside the repository. Each
was the schematic core with ideal tails, .ac at 2 GHz at entry 3, and 183 fF to ground on each
output plus 59.6 fF between them (the extracted selector cells, a 30 fF bus and the
comparator's 30 fF). The output for 200 mVpp in was:

=========================================================  ===  ======  ======  =======  ========
Attempt                                                    tt   mos_ss  mos_ff  res_low  res_high
=========================================================  ===  ======  ======  =======  ========
R_L 400 Ohm (the plan)                                     122  123     122     119      124
R_L 500 Ohm                                                125  127     125     124      126
R_L 600 Ohm                                                125  128     120     126      121
pair devices twice as wide, R_L 500 Ohm                         146             141
pair twice as wide, 1.5 times the unit current, 335 Ohm         172             165
pair twice as wide, R_L 500 Ohm, no cell wiring (a bound)       242             226
=========================================================  ===  ======  ======  =======  ========

All figures are in mVpp, and an empty field was not run. The amplitude hardly moves with R_L,
because the capacitance sets it, and 500 Ohm gave the best worst corner (124 mVpp) in these
probes.

The output amplitude bench then gave the headroom, which the probes had not measured. It was
run at the five corners and at the crossings of the operating range that the plan names (mos_ss
at -40 C and at 125 C, mos_ff at 125 C, all three at 1.14 V, and mos_ss with res_bcs and mos_ff
with res_wcs at 27 C and 1.2 V). The worst headroom of a conducting pair device at the largest
code and the worst amplitude at the five corners were:

========================  =================  =====================  ====================
R_L                       Headroom, corners  Headroom, crossings    Amplitude, corners
========================  =================  =====================  ====================
500 Ohm (7.4 um)          55.9 mV (mos_ff)   -76.2 mV (ff_hot_low)  118.6 mVpp (res_low)
440 Ohm (6.5 um)          113.9 mV (mos_ff)  -19.7 mV (ff_hot_low)  116.5 mVpp (res_low)
330 Ohm (4.8 um)          225.1 mV (mos_ff)  93.8 mV (ff_hot_low)   108.8 mVpp (res_low)
310 Ohm (4.5 um, chosen)  245.0 mV (mos_ff)  114.4 mV (ff_hot_low)  106.8 mVpp (res_low)
========================  =================  =====================  ====================

The 310 Ohm row is the committed design, from ``tests/test_output_amplitude.py``. The other
rows come from the same bench on this commit with only the segment length in
``cells/loads.toml`` changed, run with ``python3 -m serac.amplitude`` and with a short script
outside the repository for the crossing points. A negative headroom means that a pair device is in triode at the low point
of its swing. At 440 Ohm that happens at mos_ff, 125 C and 1.14 V, where the lower supply drops
the outputs and the fast, hot pairs lift their sources. So the loads were cut to 310 Ohm, which
keeps every pair device 0.1 V from saturation at the corners and at the crossings, at a cost of
8 % in amplitude against 440 Ohm. ``test_headroom_at_crossings`` holds the crossings to the
same 0.1 V.

Neither R_L nor the pair makes up the gap to 250 mVpp. A wider pair adds gm roughly as the
square root of its width but adds drain capacitance in proportion, and more current needs a
smaller R_L for the same drop. Even without any wiring in the cells the output stays under
250 mVpp at mos_ss and res_low, and the headroom at the crossings caps the drop across the
load near 0.33 V, so R_L cannot rise to buy gain either. The amplitude requirement is therefore
listed as the miss ``serac:miss:output_amplitude`` in ``signoff/pending`` with the bench's
figure. Meeting it needs the output capacitance of the selector cells cut to a fraction of
today's (shorter drain straps, shared drains, no output straps side by side), together with
more gm per unit at the same drop (a lower overdrive in the pairs), which is a change to the
plan's operating point and not to the loads.
