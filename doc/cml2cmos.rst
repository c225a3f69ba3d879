Comparator cml2cmos
===================

``cml2cmos`` squares the rotator's differential output into the rail-to-rail LO and LOB. Each
side is a chain of three split-biased push-pull stages and one inverter, and a duty-correction
loop on each side holds its output at 50 %. The sizes are in ``cells/cml2cmos.toml``, which the
template ``templates/cml2cmos.spice.j2`` and the layout generator ``serac/cells/cml2cmos.py``
both read. The cell is drawn and signed off in DRC, LVS and extraction, and the sign-off runs the
duty rows on its extracted netlist (Layout and Duty figures below).

Ports
-----

======  =========  ==============================================================
Port    Direction  Description
======  =========  ==============================================================
INP     in         from OUTP of the rotator, coupled through MIM capacitors
INN     in         from OUTN, the same
LO      out        in phase with INP, drives one sg13g2_inv_4 input in the benches
LOB     out        in phase with INN
IREF    in         bias current, 25 uA sunk from the pin by the block's reference
VDD     supply     1.2 V
VSS     supply     ground
======  =========  ==============================================================

Converter
---------

A plain self-biased inverter has about 50 mV of overdrive at mos_ss, -40 C and 1.14 V and too
little gain at 2 GHz there (the plan, Comparator). A push-pull stage whose NMOS and PMOS gates
are coupled separately and biased apart does not have that limit: each device gets the bias that
its current needs, so VGS + VSG may exceed VDD and both devices stay saturated. Each side of
``cml2cmos`` therefore runs INP (or INN) through three such stages and one inverter:

* Every gate is coupled through its own 50 fF cap_cmim and biased through a 20 kOhm rhigh bar.
* The PMOS gates (3 um by 0.13 um) are biased from IREF's diode (1 um by 0.13 um), so each
  stage carries about three times IREF.
* The NMOS gates (1.5 um by 0.13 um) of the first two stages are biased from their own output,
  so each NMOS is a diode at DC and the stage sits at its own trip point.
* The NMOS gate of the third stage is biased from the loop (CTL), and the third stage feeds the
  inverter (2 um and 4 um) without a coupling capacitor, so the loop sets where that inverter
  switches.

Operating point of the first stage of side P, from ngspice .op of the rendered schematic with
the inputs at the common mode of the duty bench (a trial deck outside the repository):

=====================  ========  =====  ==========  =========  ===========  ==========
Point                  Current   O1     NMOS vdss   VSD PMOS   PMOS vdss    VGS + VSG
=====================  ========  =====  ==========  =========  ===========  ==========
tt, 27 C, 1.2 V        70.4 uA   0.693  0.235       0.507      0.258        1.372
mos_ss, -40 C, 1.14 V  62.7 uA   0.758  0.208       0.382      0.223        1.524
mos_ff, 125 C, 1.26 V  77.2 uA   0.611  0.274       0.649      0.299        1.172
=====================  ========  =====  ==========  =========  ===========  ==========

(Voltages in V. The NMOS's VDS equals its VGS, and the PMOS's VSG is VDD less the diode node.)

The sizing came from trial runs of copies of the duty deck outside the repository, with the
cell's parameters and the input amplitude changed. Two stages were enough at the 200 mVpp of
the duty rows, but the rotator gives about 100 mVpp
at its smallest table code once the comparator loads it (the plan, Output node), and there the
two-stage chain slipped cycles at mos_ss, -40 C and 1.14 V. Wider stages did not help, because
their own capacitance grows with their gm. With three stages the chain toggles at 100 mVpp at
the three points tried (mos_ss at -40 C and at 125 C with 1.14 V, mos_ff at 125 C with 1.26 V),
and ``test_duty_at_the_rotators_amplitude`` in ``tests/test_cml2cmos.py`` runs the worst of
them, mos_ss at 125 C and 1.14 V. On the schematic it gave 49.55 % on LO and LOB with a spread
of 0.40 points over the 8 cycles, just inside the bench's 0.4 (commit e3e9601). The test now
runs the extracted netlist, where LO makes only 3 cycles in the bench's window: the drawn chain
loses too much of that small signal (Layout below), and the case is the listed miss
``serac:miss:comparator_small_input``. A trial run of that deck on a copy of the extracted
netlist with 75 fF coupling capacitors in place of 50 fF (outside the repository) gave 6 cycles,
so larger capacitors alone do not recover it, and a fourth stage is the next thing to try.

Keeping LO and LOB complementary needs nothing more than the complementary inputs and the
two loops. The skew between LO's rising and LOB's falling crossing is at most 2.5 ps at the
corners of the schematic and 6.4 ps on the extracted netlist (the duty bench prints it as
``skew_ps``). Cross-coupled inverters between the two
sides were tried and left out (see the supply step below).

Duty loop
---------

The loop senses (LO + VDD)/2 through two equal unit resistors, because the average of LO alone
is the duty times VDD and a 0.75 VDD reference would hold it at 75 %. The reference is 0.75 VDD
from a 3:1 divider of four more unit resistors. A unit is a rhigh bar of 1 um by 29.4 um (about
40 kOhm). The sensed node sees R/2 and the reference 3R/4, so the reference's capacitor is two
thirds of the sensed one (50 fF against 75 fF) and both have the same 1.5 ns time constant. A
supply step then moves both nodes together. At 50 % the sensed node carries a 2 GHz ripple of
33.5 mVpp at tt (2.7 mVpp on the reference), the same in every period, so it moves no cycle
against another. That figure is from a copy of the duty deck that also wrote the two nodes.

A duty change of one unit moves the sensed node by VDD/2, 0.6 V, so 1 mV of offset at the
error amplifier is 0.17 % of duty. ``test_reference_ratio`` drives LO with an ideal square wave
and reads the sensed node minus the reference averaged over the last 8 periods:

======  ============  =========
Duty    ngspice       By hand
======  ============  =========
50 %    -0.43 mV      0 mV
45 %    -30.31 mV     -30 mV
55 %    +29.58 mV     +30 mV
======  ============  =========

The error amplifier has two stages. An NMOS pair of 4 um by 0.5 um with a PMOS mirror load of
the same size runs at about 12 uA a side, and a PMOS common-source stage of 8 um by 0.5 um with
a 25 uA NMOS sink drives CTL. Its tail and sink are biased from an NMOS diode fed by one more
leg of IREF's mirror. A 0.5 pF Miller capacitor with 10 kOhm in series sets the crossover (the
schematic was designed with 0.35 pF, and the extracted loop asked for more, see Layout). The
third stage and the inverter invert twice, so the loop is negative with the pair's mirror side
on the reference. With an odd count the template swaps the pair's inputs. The mismatch of the
loop sets the duty's spread, since the loop removes every offset of the converter.

Settling and stability
~~~~~~~~~~~~~~~~~~~~~~

The loop cannot settle fast from an arbitrary state (review findings W1 and W2), so every
transient starts from the DC operating point, where the loops already hold LO and LOB at VDD/2.
From there the duty stays within 0.2 points of its final value after at most 17 ns over all 53
runs of the sign-off on the extracted netlist (the duty bench's ``settle_ns``).

``test_loop_stability`` checks the loop in two independent ways at three points, on the
schematic. A step of 0.2 uA into side P's reference (about 6 mV) gives the closed-loop response
of the per-cycle duty, from which the crossover is estimated as 0.35 over the rise time. Then
the loop is opened for AC at the sensing resistor (a 1 MH choke for DC, a 1 F capacitor for the
drive), .ac gives the amplifier's H(f) from the resistor's far end to the loop's NMOS gate, and
the return ratio is T = -K H(f), with K the plant's slope (average LO against the gate's DC
level) measured from the duty and CTL before and after the step. The two crossovers must agree
within a factor of 2, and the phase margin from T must be 45 degrees or more.

=====================  ======  =========  =========  ========  ========  =========
Point                  Step    Overshoot  Settling   From the  From T    Phase
                                          (5 %)      step                margin
=====================  ======  =========  =========  ========  ========  =========
tt, 27 C, 1.2 V        0.92    0.6 %      28.4 ns    17.7 MHz  15.3 MHz  87.3 deg
mos_ss, -40 C, 1.14 V  1.12    0.4 %      25.2 ns    21.1 MHz  19.9 MHz  88.4 deg
mos_ff, 125 C, 1.26 V  0.84    0.3 %      24.9 ns    20.2 MHz  17.4 MHz  82.5 deg
=====================  ======  =========  =========  ========  ========  =========

(Step in points of duty. K is 0.60, 0.65 and 0.87 V/V. The step and the record, 0.1 uA and
50 ns with the 0.35 pF capacitor, were doubled and lengthened to 80 ns, because the slower loop
lost the smaller step in the ripple at mos_ss and did not settle before the record's last
quarter.) With 0.35 pF the schematic gave crossovers of 20.6 MHz to 26.0 MHz from T and phase
margins of 73 to 78 degrees (commit e3e9601). In trial runs of copies of the schematic outside
the repository, a 0.25 pF Miller capacitor hunted with 80 mVpp at its input at mos_ss, 125 C
and 1.14 V, where the smaller signal makes the plant steeper. The drawn chain makes the plant
steeper still, which is why the cell now takes 0.5 pF. The .ac estimate needs the schematic's names
to open the loop, so this check runs on the schematic only. On the extracted netlist the loop is
judged by the duty bench's settling and spread.

Layout
------

.. image:: cml2cmos.png

The layout generator ``serac/cells/cml2cmos.py`` draws the cell from the same parameter set as
the template. Side P lies left of the axis and side N is its mirror image. Every primitive but
the PMOS row is drawn once and placed on both sides, mirrored for side N, and the router draws
each wire of side P together with its reflection, so the matched nets of the two sides are
mirror images by construction. INP and INN enter at the bottom edge, which faces the rotator's
loads, and LO and LOB leave at the top edge. VSS runs on the axis from the bottom edge, VDD on
two columns beside it from the top edge, and IREF on two more from the bottom edge. The picture
is drawn by ``make pictures``.

Each side is a column of rows, each row in its own guard ring, from the bottom:

==================  =================================  ==============================================
Row                 Primitive                          Devices
==================  =================================  ==============================================
Gate bias           rhigh unit row, 0.5 um by 7.35 um  the six 20 kOhm gate bias resistors
NMOS                device row in a ptap ring          the three stages, the inverter, the amplifier's
                                                       tail and sink, one half of the NMOS diode
PMOS                device row in an ntap ring         the three stages, the inverter, the mirror, the
                                                       output stage, the bias diode (side P) or its
                                                       leg (side N)
Pair                A B B A pair with two dummies      the amplifier's pair, two 2 um islands a device
Miller zero         rhigh unit row                     the two units of the 10 kOhm zero resistor
Sense and divider   rhigh unit row, 1 um by 29.4 um    RS1, RS2 and RD1 to RD4
==================  =================================  ==============================================

Every resistor row has a dummy at each end with both heads on its ring. The six units of the
sensed node and the divider stand in the order RS1 RS2 RD2 RD3 RD1 RD4, which
``divider_pattern`` in ``serac/placement.py`` computes over all 720 orders: it cancels a linear
resistance gradient in the sensed node minus the reference (the loop's error), then has the
least error from a bowl-shaped gradient. The bias diode and its leg sit one in each side's PMOS
row, and the NMOS diode is split into a half a side, so that the two sides hold the same devices.
The template renders every device that the layout draws (the pair's islands, the two zero units
and the diode's halves included), and ``test_schematic_holds_every_device_that_is_drawn`` counts
them. The dummies are not in the schematic; LVS drops them as shorted.

The capacitors stand over the rows. The six coupling capacitors form a stack over the stage
columns, the two filter capacitors stand over the pair and the divider, and the Miller capacitor
spans the side's whole width over the divider. Each is the kit's cmim with its top plate brought out on a TopMetal1 tab
through TopVia1 to a Metal5 island beside the bottom plate, and its bottom plate through Via4 in
its own margin, both down to a Metal3 pad that lands on its net's column
(``serac/primitives/mim_cap.py``). The top plate faces the node that drives it (INP, O1, O2 and
CTL, and SEN and REF for the filters), so the bottom plate's capacitance to the substrate loads
the gate side, and the filters' bottom plates are VSS.

Nets run on Metal3 columns of the track grid and on Metal2 jumpers in the channels between the
rows. The stage columns are ordered so that a column runs beside columns of the same signal
only. Each stage's two gate columns lie beside the drain column of the stage before it, which
drives them through the coupling capacitors, and an empty track parts these groups (INP, GN1
and GP1, then O1, GN2 and GP2, then O2, GN3 and GP3). LO leaves the inverter towards the axis and
runs up to the divider beside no column of the chain.

``make check-layout`` covers the cell: every row in its own closed ring (ptap, or ntap for the
PMOS rows), and every matched net of side P (INP, LO, every stage node, and the loop's SEN, REF,
AD, AE, AT, CTL and AZ) the exact mirror image of its twin on side N on every layer from Metal1
to TopMetal1, the capacitors included. ``tests/test_cml2cmos_layout.py`` plants a filter
capacitor of side N shifted by one grid step (found on SEN or REF), a PMOS ring left out (found
as a PMOS row in no closed ntap ring) and one placement of a shared row left out. The check
exempts the rows from the mirror rule, as it does for every primitive, so a change inside side
N's PMOS row alone passes. That case is the listed miss ``serac:miss:layout_check_inside_rows``.

Reading the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off extracts the cell with wire resistance (``parasitics = "rc"``). The capacitors
below are summed over the pieces of each net of side P in the extraction of the final
``signoff run`` of this landing, and every net of side N carries the same figures to the last
digit:

=======  ========  ======  =====================================================
Net      Wiring    To VSS  Largest couplings
=======  ========  ======  =====================================================
INP      12.7 fF   2.95    GP1 7.84, GN1 0.74
GN1      14.5 fF   1.80    GP1 7.87, AZ 1.37, O1 1.05
GP1      20.0 fF   1.65    GN1 7.87, INP 7.84, AZ 1.27
O1       8.9 fF    1.83    GP2 3.46, GN1 1.05, GN2 0.74
GN2      9.9 fF    1.27    GP2 4.95, O2 1.37, O1 0.74
GP2      12.9 fF   1.42    GN2 4.95, O1 3.46, GN1 1.03
O2       9.7 fF    2.14    GP3 3.92, GN2 1.37, GN3 0.72
GN3      7.0 fF    1.54    GP3 3.40, O2 0.72
GP3      10.6 fF   1.21    O2 3.92, GN3 3.40
LO       8.4 fF    2.18    O3 1.25, VDD 1.07, AZ 1.04
CTL      11.2 fF   3.43    AZ 1.38, IREF 1.13, LO 1.02
=======  ========  ======  =====================================================

(In fF.) Most of each node's wiring couples it to a node of the same signal, which costs
nothing. The couplings that do cost are those from a stage's input to its own output, which
the stage's gain multiplies: GN1 to O1 (1.05 fF), GN2 to O2 (1.37 fF), and GN1 to GP2 (1.03 fF,
GP2 carrying O1). LO and LOB do not couple, and neither do INP and INN.

The first placement had the stage columns in the order of their slots, with each stage's input
beside its own output, and LO beside GP3 for about 35 um. That gave 2.91 fF from GN1 to O1,
3.79 fF from GN2 to O2, and 6.23 fF from LO to GP3. LO is in phase with the third stage's gates,
so that last coupling is positive feedback, and at tt LO made one cycle in 25 ns. The order
above and LO's new path brought the duty back, but the chain still loses signal to its wiring.
Amplitudes at mos_ss, 125 C and 1.14 V, 200 mVpp at the input, from copies of the duty deck
that also wrote the stage nodes (run outside the repository on this layout with the 0.35 pF
Miller capacitor):

=========  ===========  ===========
Node       Schematic    Extracted
=========  ===========  ===========
GN1        97 mVpp      85 mVpp
O1         198 mVpp     156 mVpp
GN2        200 mVpp     144 mVpp
O2         430 mVpp     259 mVpp
GN3        388 mVpp     219 mVpp
O3         1033 mVpp    760 mVpp
=========  ===========  ===========

Each stage's gain at 2 GHz falls from about 2.1 to 1.8, and the loop's stage sees 56 % of the
schematic's signal. A smaller signal there makes the duty move further for a volt of CTL, so
the loop's plant is steeper. With the schematic's 0.35 pF Miller capacitor the extracted loop
rang with a period of about 10 ns, and at mos_ss with 125 C the duty still spread by up to 0.36
points over the bench's window and settled after 24.5 ns. Runs of the duty deck on copies of
the extracted netlist with the Miller capacitor and the zero resistor changed (outside the
repository) gave, as the largest spread over the window and the largest distance from the
final duty after 10 ns, of LO and LOB:

==========  ======  ==================  =================  =================  ============
Miller      Zero    mos_ss, 125 C,      mos_ss, -40 C,     mos_ff, 125 C,     tt
                    1.14 V              1.14 V             1.26 V
==========  ======  ==================  =================  =================  ============
0.35 pF     10 k    0.40 / 0.52         0.11 / 0.45        0.05 / 0.31        0.02 / 0.23
0.50 pF     10 k    0.09 / 0.39         0.06 / 0.20        0.01 / 0.07        0.02 / 0.04
0.60 pF     10 k    0.05 / 0.32         0.06 / 0.13        0.02 / 0.15        0.03 / 0.06
0.70 pF     10 k    0.03 / 0.25         0.06 / 0.10        0.03 / 0.19        0.03 / 0.07
==========  ======  ==================  =================  =================  ============

(Points of duty.) The zero was tried at mos_ss, 125 C and 1.14 V too. With 20 kOhm the duty
spread by 0.99, 0.69 and 0.54 points at 0.35, 0.5 and 0.7 pF, and with 6.7 kOhm by 1.49, 0.79
and 0.15 points, against 0.40, 0.09 and 0.03 with 10 kOhm, so the zero stays at 10 kOhm. The cell takes 0.5 pF (``miller_c = 18.26``), which damps the ringing at every corner
and keeps the settling within the schematic's: at most 17 ns over the 53 runs of the sign-off.

Duty figures
------------

The duty bench ``benches/duty.sp`` drives the inputs with a 2 GHz sine of 50 mV peak on each
pin (200 mVpp differential), and each output drives one sg13g2_inv_4. The transient starts
from the operating point at full VDD, and the post script ``serac/comparator/duty.py`` cuts
LO and LOB into cycles at VDD/2 and reads the 8 cycles after 20 ns. It prints ``duty_pct``
twice, the worst cycle of LO and of LOB, and the sign-off holds both to the rows duty,
duty_mismatch and duty_range. It refuses the run (no figure, non-zero exit) when the cycles of
either output spread by more than 0.4 points or a period is more than 1 % off 500 ps, so that an
unsettled, hunting or half-rate loop cannot pass.

The input common mode is the rotator's output common mode at the run's corner, temperature and
supply. The deck takes it from the rotator's own ``loads`` cell carrying 16 unit currents of
63.0 uA a side (the tail array's unit current at tt, ``doc/tail_bias.rst``), so the resistor
corner, the temperature and the supply are those of the run. It gives 0.889 V at tt against
0.888 V from the phase bench on the extracted core. Over the five points of the tail array's
notes the unit current moves by -1.9 % to +3.4 %, about 10 mV of common mode, which the
coupling capacitors do not pass. When the tail array changes, the current in the deck is set again from
that table.

The figures on the extracted netlist, from the ``signoff run signoff/rotator.toml`` of this
landing (``build/signoff/rotator/spec/duty``), which the timed ``.ci/run`` runs again:

==========================  =======  =======  ========  =========
Point                       LO       LOB      Settled   Current
==========================  =======  =======  ========  =========
tt                          50.19 %  50.11 %  9.0 ns    0.709 mA
mos_ff                      50.13 %  50.09 %  10.0 ns   0.729 mA
mos_ss                      50.18 %  50.11 %  11.5 ns   0.685 mA
res_low                     50.08 %  49.97 %  8.0 ns    0.723 mA
res_high                    50.24 %  50.22 %  9.5 ns    0.700 mA
mos_ss, -40 C, 1.14 V       50.17 %  50.12 %  12.0 ns   0.642 mA
mos_ss, -40 C, 1.26 V       50.25 %  50.22 %  8.5 ns    0.693 mA
mos_ss, 125 C, 1.14 V       49.79 %  49.62 %  17.0 ns   0.681 mA
mos_ss, 125 C, 1.26 V       50.13 %  49.91 %  17.0 ns   0.733 mA
mos_ff, -40 C, 1.14 V       50.11 %  50.09 %  10.0 ns   0.684 mA
mos_ff, -40 C, 1.26 V       50.18 %  50.15 %  9.0 ns    0.735 mA
mos_ff, 125 C, 1.14 V       49.98 %  49.85 %  10.5 ns   0.742 mA
mos_ff, 125 C, 1.26 V       50.12 %  50.01 %  9.5 ns    0.798 mA
==========================  =======  =======  ========  =========

Every row holds: duty from 49.97 % to 50.24 % at the five corners, duty_range from 49.62 % to
50.25 % at its 8 points, and duty_mismatch from 48.34 % (LOB, sample 8) to 52.35 % (LOB, sample
12) over the 40 samples at tt, with a standard deviation of 0.88 points on LO and 0.97 on LOB.
Every sample settles within 10.0 ns (sample 16). The current is the comparator's own, through its VDD pin and
without the inv_4 loads, averaged over the 8 cycles. At mos_ff, 125 C and 1.26 V it reaches
0.798 mA, just under the plan's budget of 0.8 mA. The drawn cell draws 5 % to 11 % more than the
schematic of commit e3e9601, and a trial run at tt of the schematic with this landing's
devices (the diodes and the pair split as drawn) gave 0.661 mA against 0.709 mA extracted. The extracted devices carry their drawn junction areas and
``pre_layout=0``, which the schematic's do not, and which of these raises the bias current was
not isolated. LO's rising crossing leads LOB's falling one by 3.2
ps to 6.4 ps. The schematic with the 0.35 pF capacitor gave 49.49 % to 50.11 % at the 13 points
and 48.26 % to 51.59 % over the samples (commit e3e9601, ``signoff run`` on the schematic), so
the drawn cell's mismatch spread is about a quarter wider. That schematic settled by 15.4 ns at
tt and at mos_ss, -40 C, 1.14 V, where the drawn cell settles by 9.0 ns and 12.0 ns.

The transient runs with a 10 ps maximum step. In a copy of the schematic deck at tt a 2 ps step
moved the duty by 0.008 points and took 30.4 s against 6.8 s, and 15 ps and 20 ps moved it by
0.11 to 0.28 points. The deck uses ``.options klu``. In a copy of the deck at tt on the first
placement's extraction (outside the repository) KLU took 9.4 s against 37.6 s of analysis with
the same figures to four decimals, and ``test_klu_against_the_default_solver`` runs the first
case again with the default solver (50.1709 % and 50.1225 % with either in this landing). In
the sign-off of this landing a run took 13.4 s of ngspice analysis on average and 23.1 s at
most, 712 s for the 53 runs of the duty rows, against 332 s to 346 s for the schematic.

Supply step
-----------

A supply step reaches the trip points through the coupling capacitors (review finding W3). In
the block the input common mode follows VDD through the rotator's loads, so the step bench
(``benches/cml2cmos_supply.sp.j2``) drives each input pin by a current into the ``loads`` cell:
the core's DC current and a 2 GHz current of 50 mV peak. VDD steps by 50 mV with a 1 ns edge
after the loops have settled, and the same deck runs again without the step. The figures are the
largest difference in per-cycle duty and in LO's rising-edge time between the two runs:

=====================  =========  ============  ==========
Point                  Netlist    Duty          LO edge
=====================  =========  ============  ==========
tt, 27 C, 1.2 V        schematic  +5.7 points   -17.5 deg
mos_ss, -40 C, 1.14 V  schematic  +6.7 points   -21.3 deg
mos_ff, 125 C, 1.26 V  schematic  -4.7 points   -14.8 deg
tt, 27 C, 1.2 V        extracted  +10.5 points  -29.8 deg
mos_ss, -40 C, 1.14 V  extracted  +13.3 points  -37.4 deg
=====================  =========  ============  ==========

The tt rows are from ``tests/test_cml2cmos.py`` in this landing, and the schematic's two other
points from commit e3e9601, with the 0.35 pF Miller capacitor (0.35 pF gave -17.6 degrees at
tt). The drawn cell moves further, probably because its chain brings a smaller signal to the
trip points, where the same shift of a gate's DC level moves an edge by more.

That is far over the 2 degrees of the stretch row phase_step, and it is the listed miss
``serac:miss:comparator_supply_step`` (``test_supply_step_edge_shift`` and
``test_extracted_supply_step_edge_shift``). The step lifts every
input pin, and the coupling capacitors pass it to the NMOS gates, whose sources stay at VSS, while
the PMOS gates follow VDD through their bias. The largest shift comes during the 1 ns edge. At
tt the edge is still 6 degrees early 3 ns later and 3.1 degrees early 19 ns after the step,
moving slowly as the bias networks and the loop settle at the new supply, and the chain's delay
is shorter at 1.25 V besides, so part of the shift stays. The attempts, all at tt, were runs
of this bench on copies of the cell outside the repository:

* Gate bias of 50 kOhm on every gate but the loop's 20 kOhm (two stages): -39 degrees.
* 20 kOhm on every gate, so that both gates of a stage follow on one time constant (two
  stages): -20.4 degrees. Kept.
* 25 fF coupling capacitors (three stages): -11.4 degrees, but the loop hunted with 100 mVpp at
  mos_ss, 125 C and 1.14 V. Not kept.
* Cross-coupled inverters between the two sides' first inverter outputs (two stages): -10.8
  degrees, but 8 of the 40 mismatch samples found no operating point. Not kept.

A first stage that rejects the common mode (a differential pair with a tail) is the next thing
to try.

Start-up
--------

``make startup`` (``serac/comparator/startup.py``, outside CI) runs three starts at tt, at
mos_ss with -40 C and 1.14 V, and at mos_ff with 125 C and 1.26 V: VDD and IREF ramping together
from 0 over 1 us (with ``uic``, the input currents ramping with them), and full supply with every
loop node of both sides (sensed node, reference, amplifier nodes, CTL and the loop's gate) held
at VSS or at VDD for the operating point and released at t = 0. Each output must stay within
45 % to 55 % and within 0.2 points of its final duty within 1 us of the supply being complete,
and still toggle at the end. The table below is from the command that ``make startup`` runs
(``python3 -m serac.comparator.startup build/startup``), on the schematic of this landing. Times
count from the moment the supply is complete (1 us for the ramp), and the longest pause is the
longest time without a crossing after that.

=====================  ======  ======  ============  ==========  =======  =============
Point                  Start   Output  45 % to 55 %  0.2 points  Final    Longest pause
=====================  ======  ======  ============  ==========  =======  =============
tt                     ramp    LO      0.2 ns        11.2 ns     49.88 %  0.25 ns
tt                     ramp    LOB     0.4 ns        10.9 ns     49.88 %  0.25 ns
tt                     at VSS  LO      2.7 ns        31.2 ns     49.87 %  1.77 ns
tt                     at VSS  LOB     2.9 ns        31.4 ns     49.87 %  1.99 ns
tt                     at VDD  LO      2.7 ns        33.7 ns     49.87 %  0.43 ns
tt                     at VDD  LOB     2.4 ns        34.4 ns     49.87 %  0.71 ns
mos_ss, -40 C, 1.14 V  ramp    LO      0.2 ns        10.2 ns     49.80 %  0.25 ns
mos_ss, -40 C, 1.14 V  ramp    LOB     0.4 ns        10.4 ns     49.80 %  0.25 ns
mos_ss, -40 C, 1.14 V  at VSS  LO      4.7 ns        25.7 ns     49.80 %  3.31 ns
mos_ss, -40 C, 1.14 V  at VSS  LOB     4.9 ns        25.9 ns     49.80 %  3.52 ns
mos_ss, -40 C, 1.14 V  at VDD  LO      9.7 ns        39.7 ns     49.80 %  0.43 ns
mos_ss, -40 C, 1.14 V  at VDD  LOB     9.5 ns        39.4 ns     49.80 %  0.34 ns
mos_ff, 125 C, 1.26 V  ramp    LO      0.2 ns        13.7 ns     49.84 %  0.25 ns
mos_ff, 125 C, 1.26 V  ramp    LOB     0.4 ns        13.9 ns     49.84 %  0.25 ns
mos_ff, 125 C, 1.26 V  at VSS  LO      14.1 ns       39.7 ns     49.84 %  1.21 ns
mos_ff, 125 C, 1.26 V  at VSS  LOB     13.9 ns       39.4 ns     49.84 %  0.99 ns
mos_ff, 125 C, 1.26 V  at VDD  LO      6.6 ns        28.2 ns     49.84 %  1.50 ns
mos_ff, 125 C, 1.26 V  at VDD  LOB     6.9 ns        28.4 ns     49.84 %  1.26 ns
=====================  ======  ======  ============  ==========  =======  =============

Every case passes, the slowest (mos_ss, -40 C, 1.14 V from VDD) within 39.7 ns, against 24.4 ns
with the 0.35 pF Miller capacitor (commit e3e9601). In the ramp the outputs already toggle
before the supply is complete, and a start from either rail stalls for at most 3.5 ns while the
loop takes hold. The nine runs took 1553 s of CPU (0.13 s a simulated ns) and 378 s on six
cores.

``make startup-extracted`` runs the same three starts at tt on the extracted netlist (``python3
-m serac.comparator.startup build/startup_extracted --extracted``, on the netlist of this
landing):

======  ======  ============  ==========  =======  =============
Start   Output  45 % to 55 %  0.2 points  Final    Longest pause
======  ======  ============  ==========  =======  =============
ramp    LO      0.3 ns        9.3 ns      50.12 %  0.25 ns
ramp    LOB     0.0 ns        8.5 ns      50.01 %  0.25 ns
at VSS  LO      10.2 ns       24.3 ns     50.12 %  2.84 ns
at VSS  LOB     10.0 ns       24.0 ns     50.01 %  3.07 ns
at VDD  LO      9.3 ns        23.8 ns     50.12 %  0.91 ns
at VDD  LOB     9.0 ns        23.0 ns     50.01 %  1.82 ns
======  ======  ============  ==========  =======  =============

Every case passes, the slowest from VSS within 24.3 ns. The three runs took 1361 s of CPU (0.34 s
a simulated ns with KLU) and 792 s of wall time beside other runs.

Input capacitance
-----------------

``test_input_capacitance`` drives one input pin in .ac at 2 GHz with the other at AC ground and
takes C = Im(I/V) / (2 pi f). On the schematic it gives 11.5 fF on INP and on INN at tt (11.2 fF
at mos_ss, -40 C, 1.14 V and 11.6 fF at mos_ff, 125 C, 1.26 V in commit e3e9601). A transient
with a 1 mV sine on INP gives 11.9 fF from the current's quadrature part, the second estimate
that the test holds within 10 %. The kit's cap_cmim has no bottom plate, so the schematic leaves
it out.

On the extracted netlist (``test_extracted_input_capacitance``, tt) INP takes 24.1 fF and INN
23.2 fF, inside the plan's budget of 30 fF a side but twice the schematic's. The drawn cell puts
the top plate on the input pin, so the bottom plate loads the gate side. INP's own wiring is
12.7 fF (the table in Layout), 7.8 fF of it to GP1, which INP drives through C1P anyway, and
3.0 fF to VSS. The C1 capacitors stand at the top of their stack, so INP runs about 47 um up
its column. Two further cases do not hold on the drawn cell and are listed misses. INP and INN
differ by 4.1 %, against 2 %, although the wiring of the two sides extracts to the same
capacitances (``serac:miss:comparator_input_balance``), and the cause is not found yet. The
transient's estimate is 27.5 fF, 14 % off the .ac figure, and a longer record does not bring
it closer (28.7 fF, 29.2 fF and 27.3 fF fitted from 1 ns, 3 ns and 5 ns of an 8 ns run, a trial
run outside the repository). Why the transient does not settle to the .ac figure on the drawn cell is not
established yet (``serac:miss:comparator_input_transient``).

Benches and tests
-----------------

===============================================  ============================================
Bench                                            Run by
===============================================  ============================================
``benches/duty.sp``                              ``signoff run`` (rows duty, duty_mismatch,
                                                 duty_range) and three tests
``benches/cml2cmos_ratio.sp.j2``                 ``test_reference_ratio``
``benches/cml2cmos_loop.sp.j2`` (step and .ac)   ``test_loop_stability``
``benches/cml2cmos_supply.sp.j2``                ``test_supply_step_is_measured``,
                                                 ``test_supply_step_edge_shift`` and their
                                                 ``test_extracted_`` forms at tt and at
                                                 mos_ss, -40 C, 1.14 V
``benches/cml2cmos_input.sp.j2``                 ``test_input_capacitance`` and the three
                                                 ``test_extracted_input`` cases
``benches/cml2cmos_startup.sp.j2``               ``make startup``, ``make startup-extracted``
===============================================  ============================================

The supply step, the input and the start-up decks take the extracted netlist that ``make
extracted`` writes into ``build/extracted``, and they run it with ``.options klu``. The loop and
start-up decks flatten the cell so that they can reach its inner nodes. The figures that the
project computes itself (duty, spread, period, settling time, crossover, phase margin, step
figures, edge shift, duty deviation, input capacitance, start-up times) have their own tests on
made-up records in ``tests/test_duty_bench.py``, ``tests/test_comparator_loop.py`` and
``tests/test_comparator_startup.py``. The layout's own tests are in
``tests/test_cml2cmos_layout.py``, and the primitives' in ``tests/test_mim_cap.py``,
``tests/test_resistor_row.py`` and ``tests/test_layout_check_upper.py``.
