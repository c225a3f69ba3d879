Comparator cml2cmos
===================

``cml2cmos`` squares the rotator's differential output into the rail-to-rail LO and LOB. Each
side is a chain of four split-biased push-pull stages and one inverter, and a duty-correction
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
``cml2cmos`` therefore runs INP (or INN) through four such stages and one inverter:

* Every gate is coupled through its own 50 fF cap_cmim and biased through a 20 kOhm rhigh bar.
* The PMOS gates are biased from IREF's diode (1 um by 0.13 um). The second to fourth stages
  have a 3 um PMOS and a 1.5 um NMOS, so each carries about three times IREF. The first stage
  is twice as wide, in two fingers, and carries twice that.
* The NMOS gates of the first three stages are biased from their own output, so each NMOS is a
  diode at DC and the stage sits at its own trip point.
* The NMOS gate of the fourth stage is biased from the loop (CTL), and the fourth stage feeds
  the inverter (2 um and 4 um) without a coupling capacitor, so the loop sets where that
  inverter switches.

Operating point of the first stage of side P, from ngspice .op of the rendered schematic with
the inputs at the common mode of the duty bench (a trial deck outside the repository):

=====================  ========  =====  ==========  =========  ===========  ==========
Point                  Current   O1     NMOS vdss   VSD PMOS   PMOS vdss    VGS + VSG
=====================  ========  =====  ==========  =========  ===========  ==========
tt, 27 C, 1.2 V        140.8 uA  0.693  0.235       0.507      0.258        1.372
mos_ss, -40 C, 1.14 V  125.4 uA  0.758  0.208       0.382      0.223        1.523
mos_ff, 125 C, 1.26 V  154.5 uA  0.611  0.274       0.649      0.299        1.172
=====================  ========  =====  ==========  =========  ===========  ==========

(Voltages in V. The NMOS's VDS equals its VGS, and the PMOS's VSG is VDD less the diode node.
The other stages run at the same voltages and half the current.)

The chain's length and the first stage's width are set by the amplitude that the rotator gives
it. Driven straight from the extracted core, the comparator sees 107 mVpp to 117 mVpp at tt
over the table entries tried (Driven by the core, below), about half the 200 mVpp of the duty
rows. The loop needs a large enough swing at its own stage. A smaller swing there makes the
duty move further for a volt of CTL, and that steeper plant makes the loop ring. With three
stages of the narrow size, 100 mVpp from ideal sources already made the duty ring between
44.6 % and 55.2 % at tt, and at mos_ss, 125 C and 1.14 V the chain stopped toggling. Driven from
the core at tt the duty swung between 33 % and 64 %. A fourth stage of the narrow size held tt
but still rang at mos_ss, 125 C and 1.14 V, so the added first stage is twice as wide. It
brings the narrow stages about three times its input at 2 GHz (338 mVpp differential from O1P
to O1N with 100 mVpp in, at tt).

Trial runs of the duty deck with a smaller sine on the extracted cell of this landing (copies
outside the repository, the method of ``test_duty_at_the_rotators_amplitude``) give, as the
least and greatest cycle duty of LO and LOB from 10 ns to 30 ns:

==========================  ===================  ===================
Point                       100 mVpp             80 mVpp
==========================  ===================  ===================
tt                          50.22 % to 51.07 %   50.10 % to 50.79 %
mos_ss                      50.19 % to 50.96 %
mos_ff                      50.21 % to 50.91 %
res_low                     50.02 % to 50.74 %
res_high                    50.31 % to 51.20 %
mos_ss, -40 C, 1.14 V       50.22 % to 51.11 %   50.13 % to 50.69 %
mos_ss, -40 C, 1.26 V       50.32 % to 51.15 %
mos_ss, 125 C, 1.14 V       49.58 % to 50.23 %   49.31 % to 49.82 %
mos_ss, 125 C, 1.26 V       49.83 % to 50.58 %
mos_ff, -40 C, 1.14 V       50.23 % to 51.31 %
mos_ff, -40 C, 1.26 V       50.27 % to 51.05 %   50.26 % to 50.82 %
mos_ff, 125 C, 1.14 V       49.87 % to 50.77 %
mos_ff, 125 C, 1.26 V       49.89 % to 50.69 %
==========================  ===================  ===================

Most of each range is the loop still settling from the operating point (Settling and stability
below). ``test_duty_at_the_rotators_amplitude`` in ``tests/test_cml2cmos.py`` runs the worst
point, mos_ss, 125 C and 1.14 V, at 100 mVpp on the extracted netlist as the sign-off does: LO
49.87 % and LOB 49.66 % with a spread of 0.008 points over the bench's window. The first stage
costs 0.23 mA at tt (0.934 mA against 0.709 mA for the three-stage cell in the duty bench) and a
fifth more area (3,812 um2 against 3,165 um2), and it changes the input that the core sees
(Input capacitance below).

Keeping LO and LOB complementary needs nothing more than the complementary inputs and the
two loops. LO's rising crossing leads LOB's falling one by 6.8 ps to 19.8 ps on the extracted
netlist over the 53 runs of the duty rows (the duty bench prints it as ``skew_ps``), because
the two sides are still settling in the bench's window. Cross-coupled inverters between the two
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
schematic was designed with 0.35 pF, and the extracted loop asked for more, see Settling and
stability). The loop's stage and the inverter invert twice, so the loop is negative with the pair's mirror side
on the reference. With an odd count the template swaps the pair's inputs. The mismatch of the
loop sets the duty's spread, since the loop removes every offset of the converter.

Settling and stability
~~~~~~~~~~~~~~~~~~~~~~

The loop cannot settle fast from an arbitrary state (review findings W1 and W2), so every
transient starts from the DC operating point, where the loops already hold LO and LOB at VDD/2.
With the specification's 200 mVpp the four-stage chain drives the loop's stage hard (539 mVpp
at GN4 at mos_ss, 125 C and 1.14 V, Layout below), so the duty needed for 50 % lies further from
the operating point and a volt of CTL moves it less. The loop then settles slowly, with a time
constant of about 12 ns. In the 53 runs of the sign-off the cycles of the bench's window lie
within 0.2 points of their own mean from 19.5 ns at the latest (the duty bench's ``settle_ns``),
but run on to 60 ns at mos_ss, -40 C and 1.14 V LO settles at 50.47 %, 0.84 points under the
window's 51.11 % to 51.31 %. That is more than the plan's 0.2 points at 20 ns and is the listed
miss ``serac:miss:comparator_settling`` (``test_duty_settled_by_the_window``).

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
tt, 27 C, 1.2 V        0.84    2.4 %      54.5 ns    8.2 MHz   6.0 MHz   90.4 deg
mos_ss, -40 C, 1.14 V  1.16    1.1 %      46.5 ns    10.4 MHz  9.3 MHz   91.1 deg
mos_ff, 125 C, 1.26 V  0.73    3.7 %      58.3 ns    7.6 MHz   5.3 MHz   89.3 deg
=====================  ======  =========  =========  ========  ========  =========

(Step in points of duty. K is 0.24, 0.32 and 0.26 V/V.) The step comes at 60 ns and the record
runs to 140 ns, because at 25 ns the loop was still moving by 0.17 points and the step of 0.25
points was lost in that drift. The three-stage cell's schematic gave 15.3 MHz to 19.9 MHz from
T with K of 0.60 to 0.87 V/V: the wide first stage more than halves the plant's slope at 200
mVpp, and the crossover with it. The .ac estimate needs the schematic's names to open the loop,
so this check runs on the schematic only. On the extracted netlist the loop is judged by the
duty bench's settling and spread.

A smaller Miller capacitor would bring the crossover back at 200 mVpp, but the plant is two to
three times steeper at the smallest inputs. Trial runs of the duty deck on copies of the
extracted netlist with the Miller capacitor made smaller (outside the repository) give, as the
least and greatest cycle duty of LO from 10 ns to 30 ns:

==========  ==================  ==================  ==================
Miller      mos_ss, 125 C,      mos_ss, 125 C,      tt, 200 mVpp
            1.14 V, 80 mVpp     1.14 V, 100 mVpp
==========  ==================  ==================  ==================
0.17 pF     46.78 % to 52.33 %  48.27 % to 50.62 %  50.24 % to 51.48 %
0.25 pF     47.97 % to 50.75 %  49.05 % to 50.02 %  50.39 % to 51.63 %
0.35 pF     48.75 % to 50.08 %  49.51 % to 49.94 %  50.56 % to 51.69 %
0.50 pF     49.31 % to 49.82 %  49.79 % to 50.23 %  50.79 % to 51.73 %
==========  ==================  ==================  ==================

The smaller capacitors ring at the small inputs and hardly speed the settling at 200 mVpp, so
the cell keeps 0.5 pF with 10 kOhm in series.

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
Gate bias           rhigh unit row, 0.5 um by 7.35 um  the eight 20 kOhm gate bias resistors
NMOS                device row in a ptap ring          the four stages, the inverter, the amplifier's
                                                       tail and sink, one half of the NMOS diode
PMOS                device row in an ntap ring         the four stages, the inverter, the mirror, the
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

The capacitors stand over the rows. The coupling capacitors of the second to fourth stages
form a staircase over the stage columns, from the fourth stage's at the bottom, and the first
stage's two stand beside the lowest step, 3.3 um from the fourth stage's plates, next to the
input's column. The two filter capacitors stand over the pair and the divider, and the Miller
capacitor spans the side's whole width over the divider. Each is the kit's cmim with its top plate brought out on a TopMetal1 tab
through TopVia1 to a Metal5 island beside the bottom plate, and its bottom plate through Via4 in
its own margin, both down to a Metal3 pad that lands on its net's column
(``serac/primitives/mim_cap.py``). The top plate faces the node that drives it (INP, O1 to O3
and CTL, and SEN and REF for the filters), so the bottom plate's capacitance to the substrate loads
the gate side, and the filters' bottom plates are VSS.

Nets run on Metal3 columns of the track grid and on Metal2 jumpers in the channels between the
rows. The stage columns are ordered so that a column runs beside columns of the same signal
only. Each stage's two gate columns lie beside the drain column of the stage before it, which
drives them through the coupling capacitors, and an empty track parts these groups (INP, GN1
and GP1, then O1, GN2 and GP2, and so on to O3, GN4 and GP4). The first stage stands one track
further out than the others' spacing would put it, because its two-finger devices are wider.
LO leaves the inverter towards the axis and runs up to the divider beside no column of the
chain.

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
INP      4.1 fF    1.69    GP1 1.02, GN1 0.78, O3 0.54
GN1      7.6 fF    1.86    GP1 3.65, INP 0.78, GP2 0.51
GP1      7.9 fF    1.71    GN1 3.65, INP 1.02, VDD 0.59
O1       9.1 fF    2.95    GP2 2.50, GN2 0.79, VDD 0.79
GN2      14.3 fF   1.73    GP2 7.88, AZ 1.35, O2 1.04
GP2      15.4 fF   1.72    GN2 7.88, O1 2.50, AZ 1.23
O2       8.9 fF    1.78    GP3 3.42, GN2 1.04, GN3 0.73
GN3      9.7 fF    0.93    GP3 4.79, O3 1.37, O2 0.73
GP3      12.8 fF   1.29    GN3 4.79, O2 3.42, GN2 0.79
O3       9.7 fF    1.64    GP4 3.92, GN3 1.37, GN4 0.69
GN4      7.0 fF    1.52    GP4 3.41, O3 0.69, GP3 0.26
GP4      10.5 fF   1.08    O3 3.92, GN4 3.41, VDD 0.34
LO       8.4 fF    2.18    O4 1.25, VDD 1.08, AZ 1.04
CTL      11.4 fF   3.47    AZ 1.38, IREF 1.21, LO 1.02
=======  ========  ======  =====================================================

(In fF.) Most of each node's wiring couples it to a node of the same signal, which costs
nothing. The couplings that do cost are those from a stage's input to its own output, which
the stage's gain multiplies (GN2 to O2 1.04 fF, GN3 to O3 1.37 fF), those from the Miller zero's
node AZ, whose column runs between O2 and GN2, to the second stage's gates (1.35 fF and 1.23 fF),
and the 0.54 fF from O3 to INP, which feeds three stages' gain back to the input (Input
capacitance below). LO and LOB do not couple, and neither do INP and INN.

The first placement of the three-stage cell had the stage columns in the order of their slots,
with each stage's input beside its own output, and LO beside GP3 for about 35 um. That gave 2.91 fF from GN1 to O1,
3.79 fF from GN2 to O2, and 6.23 fF from LO to GP3. LO was in phase with that third stage's gates,
so that last coupling was positive feedback, and at tt LO made one cycle in 25 ns. The order
above and LO's new path brought the duty back, but the chain still loses signal to its wiring.
Amplitudes at mos_ss, 125 C and 1.14 V, 200 mVpp at the input, from copies of the duty deck
that also wrote the stage nodes (run outside the repository on this landing's cell):

=========  ===========  ===========
Node       Schematic    Extracted
=========  ===========  ===========
GN1        93 mVpp      91 mVpp
O1         309 mVpp     268 mVpp
GN2        302 mVpp     232 mVpp
O2         562 mVpp     402 mVpp
GN3        562 mVpp     367 mVpp
O3         900 mVpp     623 mVpp
GN4        827 mVpp     539 mVpp
O4         1155 mVpp    1062 mVpp
=========  ===========  ===========

The wide first stage gains 2.9 on the drawn cell. The narrow stages gain about 1.7 each,
against 1.9 on the schematic, and the loop's stage sees 65 % of the schematic's signal. On the
three-stage cell the loop's stage saw 219 mVpp here, so the four-stage cell's loop runs with a
shallower plant (Settling and stability above).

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

The figures on the extracted netlist of this landing, from ``signoff sim signoff/rotator.toml
duty``, which runs the 53 runs of the three rows as the sign-off does (the timed ``.ci/run``
runs them again):

==========================  =======  =======  ========  =========
Point                       LO       LOB      Settled   Current
==========================  =======  =======  ========  =========
tt                          51.15 %  50.81 %  18.5 ns   0.934 mA
mos_ff                      50.80 %  50.57 %  15.5 ns   0.972 mA
mos_ss                      51.26 %  50.79 %  18.5 ns   0.894 mA
res_low                     50.93 %  50.49 %  18.0 ns   0.951 mA
res_high                    51.29 %  50.95 %  18.0 ns   0.924 mA
mos_ss, -40 C, 1.14 V       51.31 %  50.89 %  19.0 ns   0.830 mA
mos_ss, -40 C, 1.26 V       51.35 %  50.99 %  18.5 ns   0.915 mA
mos_ss, 125 C, 1.14 V       50.66 %  50.19 %  18.0 ns   0.901 mA
mos_ss, 125 C, 1.26 V       50.80 %  50.30 %  17.0 ns   0.970 mA
mos_ff, -40 C, 1.14 V       51.18 %  50.83 %  19.0 ns   0.910 mA
mos_ff, -40 C, 1.26 V       50.85 %  50.51 %  14.0 ns   0.992 mA
mos_ff, 125 C, 1.14 V       50.75 %  50.35 %  17.0 ns   0.976 mA
mos_ff, 125 C, 1.26 V       50.47 %  50.15 %  11.0 ns   1.048 mA
==========================  =======  =======  ========  =========

Every row holds: duty from 50.49 % to 51.29 % at the five corners, duty_range from 50.15 % to
51.35 % at its 8 points, and duty_mismatch from 49.21 % (LOB, sample 5) to 53.62 % (LO, sample
24) over the 40 samples at tt, with a standard deviation of 0.75 points on LO and 0.62 on LOB.
The duty sits 0.5 to 1.3 points above 50 % because the loop is still settling in the window
(Settling and stability above). ``Settled`` is the duty bench's ``settle_ns``, measured against
the window's own mean, and every sample reads 19.5 ns or less. The current is the comparator's
own, through its VDD pin and without the inv_4 loads, averaged over the 8 cycles: 0.830 mA to
1.048 mA, within the plan's budget of 1.1 mA for a comparator with a first stage. The
three-stage cell drew 0.642 mA to 0.798 mA. A trial run at tt of the schematic with the drawn
devices of the three-stage cell gave 0.661 mA against 0.709 mA extracted. The extracted devices
carry their drawn junction areas and ``pre_layout=0``, which the schematic's do not, and which
of these raises the bias current was not isolated.

The transient runs with a 10 ps maximum step. In a copy of the schematic deck at tt a 2 ps step
moved the duty by 0.008 points and took 30.4 s against 6.8 s, and 15 ps and 20 ps moved it by
0.11 to 0.28 points. The deck uses ``.options klu``. In a copy of the deck at tt on the first
placement's extraction (outside the repository) KLU took 9.4 s against 37.6 s of analysis with
the same figures to four decimals, and ``test_klu_against_the_default_solver`` runs the first
case again with the default solver (51.3062 % and 50.8933 % with either in this landing). In the
``signoff sim`` run above the 53 runs took 389 s of ngspice analysis, 9.7 s at most.

Driven by the core
------------------

The duty bench drives the inputs from ideal sources. In the block the comparator sits on the
rotator core's loads, so ``benches/core_comparator.sp.j2`` puts the extracted core straight on
the extracted comparator, with no bus between them. I and Q are ideal 2 GHz sines of 200 mVpp
differential, Q lagging I, the ten code bits are held through sg13g2_buf_1 cells, and LO and LOB
each drive two sg13g2_inv_4 in a row. The transient starts from the operating point, and
``serac/comparator/core_drive.py`` judges LO and LOB over the duty bench's 8 cycles from 20 ns:
every period within 1 % of 500 ps, so one edge pair a period, and every cycle within 50 +/- 5
%. ``make core-drive`` runs the smallest table entry (entry 3, 13 units) at tt, at mos_ss, 125 C,
1.14 V and at mos_ff, -40 C, 1.26 V, and entries 1 and 5 (14 units) at tt, side by side, and
exits 1 unless every case passes. It runs outside CI, because one case takes 48 minutes to more
than 100 minutes of one core.

Results on this landing's cell, from the runs that ``make core-drive`` makes (started by hand
from the module's ``run``, one core a case, outside the repository):

=====================  =====  ===========  ==================  ==================  ===========  =========
Point                  Entry  Input        LO                  LOB                 Periods      Current
=====================  =====  ===========  ==================  ==================  ===========  =========
tt                     3      107.2 mVpp   50.54 % to 50.69 %  50.23 % to 50.29 %  499.8 to     0.949 mA
                                                                                   500.3 ps
tt                     1      115.4 mVpp   50.62 % to 50.71 %  50.32 % to 50.36 %  499.7 to     0.947 mA
                                                                                   500.4 ps
tt                     5      116.9 mVpp   50.63 % to 50.70 %  50.16 % to 50.22 %  499.7 to     0.945 mA
                                                                                   500.2 ps
mos_ff, -40 C, 1.26 V  3      115.1 mVpp   50.64 % to 50.82 %  50.34 % to 50.44 %  499.5 to     0.996 mA
                                                                                   500.6 ps
=====================  =====  ===========  ==================  ==================  ===========  =========

The three-stage cell failed the tt case at entry 3: 108.7 mVpp at its input, LO 43.43 % to
51.37 %, LOB 40.78 % to 61.52 % and periods from 493.1 ps to 516.6 ps, with the duty swinging
over about 8 ns instead of settling. A case took 2,750 s to 2,785 s of ngspice CPU time at tt
and 4,785 s at mos_ff, -40 C, 1.26 V. The case at mos_ss, 125 C and 1.14 V is slower still: a first run
stopped at the two hours that the module then allowed, so ``core_drive`` now allows four. In a
copy of its deck stopped at 0.6 ns (outside the repository) the solver took steps of 0.04 ps from
0.3 ns to 0.5 ns while the held code bit DI1 and IBIAS rang from point to point by less than a
microvolt, the trapezoidal integration's own ringing. With ``method=gear`` the deck ran about
0.13 ns a minute there, too slow as well. That case has not been seen to pass yet and is the
listed miss ``serac:miss:comparator_core_drive``.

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
tt, 27 C, 1.2 V        schematic  -3.56 points  -13.5 deg
mos_ss, -40 C, 1.14 V  schematic  -4.25 points  -15.7 deg
mos_ff, 125 C, 1.26 V  schematic  +3.33 points  -11.9 deg
tt, 27 C, 1.2 V        extracted  +6.36 points  -21.7 deg
mos_ss, -40 C, 1.14 V  extracted  +6.73 points  -26.3 deg
=====================  =========  ============  ==========

The tt rows and the extracted mos_ss row are from ``tests/test_cml2cmos.py`` in this landing,
and the schematic's two other points from ``benches.supply_step`` run at those points (outside
the repository). The three-stage cell gave -17.5 degrees on the schematic and -29.8 degrees on
the extracted netlist at tt. The drawn cell moves further than the schematic, probably because
its chain brings a smaller signal to the trip points, where the same shift of a gate's DC level
moves an edge by more. ``loop.edge_shift_deg`` leaves out a stepped edge more than a quarter
period past the last edge of the run without the step: the stepped run, being early, completes
one more cycle before both records stop, and that edge has no partner.

That is far over the 2 degrees of the stretch row phase_step, and it is the listed miss
``serac:miss:comparator_supply_step`` (``test_supply_step_edge_shift`` and
``test_extracted_supply_step_edge_shift``). The step lifts every
input pin, and the coupling capacitors pass it to the NMOS gates, whose sources stay at VSS, while
the PMOS gates follow VDD through their bias. On the three-stage cell the largest shift came
during the 1 ns edge, and at tt the edge was still 6 degrees early 3 ns later and 3.1 degrees
early 19 ns after the step. The attempts, all at tt on the earlier cells, were runs of this
bench on copies of the cell outside the repository:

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
tt                     ramp    LO      0.4 ns        10.9 ns     49.94 %  0.25 ns
tt                     ramp    LOB     0.2 ns        11.2 ns     49.94 %  0.25 ns
tt                     at VSS  LO      2.4 ns        46.4 ns     49.94 %  1.02 ns
tt                     at VSS  LOB     2.2 ns        50.2 ns     49.94 %  1.25 ns
tt                     at VDD  LO      0.9 ns        16.4 ns     49.94 %  0.32 ns
tt                     at VDD  LOB     0.6 ns        19.7 ns     49.94 %  0.39 ns
mos_ss, -40 C, 1.14 V  ramp    LO      0.4 ns        10.9 ns     49.96 %  0.25 ns
mos_ss, -40 C, 1.14 V  ramp    LOB     0.2 ns        10.7 ns     49.96 %  0.25 ns
mos_ss, -40 C, 1.14 V  at VSS  LO      3.9 ns        13.4 ns     49.95 %  2.54 ns
mos_ss, -40 C, 1.14 V  at VSS  LOB     3.7 ns        13.7 ns     49.95 %  2.33 ns
mos_ss, -40 C, 1.14 V  at VDD  LO      0.9 ns        48.4 ns     49.95 %  0.31 ns
mos_ss, -40 C, 1.14 V  at VDD  LOB     0.7 ns        48.7 ns     49.95 %  0.40 ns
mos_ff, 125 C, 1.26 V  ramp    LO      0.4 ns        15.4 ns     49.83 %  0.25 ns
mos_ff, 125 C, 1.26 V  ramp    LOB     0.1 ns        15.1 ns     49.83 %  0.25 ns
mos_ff, 125 C, 1.26 V  at VSS  LO      0.4 ns        82.9 ns     49.83 %  0.43 ns
mos_ff, 125 C, 1.26 V  at VSS  LOB     1.2 ns        84.1 ns     49.83 %  0.35 ns
mos_ff, 125 C, 1.26 V  at VDD  LO      2.9 ns        75.9 ns     49.83 %  0.34 ns
mos_ff, 125 C, 1.26 V  at VDD  LOB     2.6 ns        76.1 ns     49.83 %  0.39 ns
=====================  ======  ======  ============  ==========  =======  =============

Every case passes, the slowest (mos_ff, 125 C, 1.26 V from VSS) within 84.1 ns, against 39.7 ns
for the three-stage cell, whose loop was faster (Settling and stability). In the ramp the
outputs already toggle before the supply is complete, and a start from either rail stalls for at
most 2.6 ns while the loop takes hold. The nine runs took 1021 s of CPU (0.085 s a simulated ns)
and 391 s of wall time with six at once on three cores.

``make startup-extracted`` runs the same three starts at tt on the extracted netlist (``python3
-m serac.comparator.startup build/startup_extracted --extracted``, on the netlist of this
landing):

======  ======  ============  ==========  =======  =============
Start   Output  45 % to 55 %  0.2 points  Final    Longest pause
======  ======  ============  ==========  =======  =============
ramp    LO      0.0 ns        17.0 ns     50.35 %  0.25 ns
ramp    LOB     0.3 ns        19.3 ns     50.24 %  0.25 ns
at VSS  LO      3.0 ns        43.5 ns     50.34 %  2.07 ns
at VSS  LOB     2.8 ns        42.3 ns     50.24 %  1.85 ns
at VDD  LO      1.5 ns        42.0 ns     50.34 %  0.36 ns
at VDD  LOB     2.2 ns        43.8 ns     50.24 %  0.49 ns
======  ======  ============  ==========  =======  =============

Every case passes, the slowest from VDD within 43.8 ns. The three runs took 979 s of CPU (0.245 s
a simulated ns with KLU) and 458 s of wall time, three at once on three cores.

Input capacitance
-----------------

``test_input_capacitance`` drives one input pin in .ac at 2 GHz with the other at AC ground and
takes C = Im(I/V) / (2 pi f). On the schematic it gives 18.67 fF on INP and on INN at tt, up from
11.5 fF for the three-stage cell, because the first stage's gates are twice as large. A
transient with a 1 mV sine on INP gives 18.10 fF from the current's quadrature part, the second
estimate that the test holds within 10 %. The kit's cap_cmim has no bottom plate, so the
schematic leaves it out.

The input is not a plain capacitance any more: at tt the .ac admittance has a real part as
well, from the same runs (the admittance I/V that ``benches.input_capacitance`` reads, printed in
trial runs outside the repository):

=========================  ===========  ==========
Cell                       Conductance  Capacitance
=========================  ===========  ==========
three stages, extracted    0.14 mS      24.1 fF
four stages, schematic     0.27 mS      18.7 fF
four stages, extracted     0.61 mS      14.2 fF
=========================  ===========  ==========

We have not separated its paths. The candidates are the wide first stage's own feedback to its
gates (its NMOS's gate bias from its output and its gate-drain capacitance, both multiplied by
its gain) and, on the drawn cell, the 0.54 fF from O3 to INP (the table in Layout), which feeds
back three stages' gain. At the core's 310 Ohm loads the added conductance costs a few percent of amplitude:
driven from the extracted core, the comparator sees 107.2 mVpp at tt at the smallest entry,
against 108.7 mVpp for the three-stage cell (Driven by the core below).

``test_extracted_input_capacitance`` holds each pin of the drawn cell to the plan's 30 fF at
2 GHz: INP takes 14.15 fF and INN 12.02 fF. Three further cases do not hold on the drawn cell and
are listed misses. Both pins read below the schematic's 18.67 fF, which a passive input would
never do (``serac:miss:comparator_input_below_schematic``). INP and INN differ by 15 %, against
2 %, although the wiring of the two sides extracts to the same capacitances
(``serac:miss:comparator_input_balance``), and the cause is not found yet. The transient's
estimate is 18.14 fF, 28 % off the .ac figure (``serac:miss:comparator_input_transient``). The
input's own wiring is 4.1 fF now that the first stage's capacitors stand beside the input pin.

Benches and tests
-----------------

===============================================  ============================================
Bench                                            Run by
===============================================  ============================================
``benches/duty.sp``                              ``signoff run`` (rows duty, duty_mismatch,
                                                 duty_range) and four tests
``benches/cml2cmos_ratio.sp.j2``                 ``test_reference_ratio``
``benches/cml2cmos_loop.sp.j2`` (step and .ac)   ``test_loop_stability``
``benches/cml2cmos_supply.sp.j2``                ``test_supply_step_is_measured``,
                                                 ``test_supply_step_edge_shift`` and their
                                                 ``test_extracted_`` forms at tt and at
                                                 mos_ss, -40 C, 1.14 V
``benches/cml2cmos_input.sp.j2``                 ``test_input_capacitance`` and the four
                                                 ``test_extracted_input`` cases
``benches/cml2cmos_startup.sp.j2``               ``make startup``, ``make startup-extracted``
``benches/core_comparator.sp.j2``                ``make core-drive``
===============================================  ============================================

The supply step, the input and the start-up decks take the extracted netlist that ``make
extracted`` writes into ``build/extracted``, and they run it with ``.options klu``. The loop and
start-up decks flatten the cell so that they can reach its inner nodes. The figures that the
project computes itself (duty, spread, period, settling time, crossover, phase margin, step
figures, edge shift, duty deviation, input capacitance, start-up times, the core-drive
judgement) have their own tests on made-up records in ``tests/test_duty_bench.py``,
``tests/test_comparator_loop.py``, ``tests/test_comparator_startup.py`` and
``tests/test_core_comparator.py``. The layout's own tests are in
``tests/test_cml2cmos_layout.py``, and the primitives' in ``tests/test_mim_cap.py``,
``tests/test_resistor_row.py`` and ``tests/test_layout_check_upper.py``.
