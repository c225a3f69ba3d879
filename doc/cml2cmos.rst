Comparator cml2cmos
===================

``cml2cmos`` squares the rotator's differential output into the rail-to-rail LO and LOB. Each
side is a chain of three split-biased push-pull stages and one inverter, and a duty-correction
loop on each side holds its output at 50 %. The cell exists in schematic only: the sizes are in
``cells/cml2cmos.toml`` and the template ``templates/cml2cmos.spice.j2`` renders the subcircuit
into ``build/netlists/cml2cmos.spice``. Its layout, its extraction and the fault
``comparator_outputs_shorted`` come with the layout, and until then the sign-off runs the
duty rows on the schematic (their ``/schematic`` items).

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
and ``test_duty_at_the_rotators_amplitude`` in ``tests/test_cml2cmos.py`` holds the worst of
them, mos_ss at 125 C and 1.14 V, where this commit's run gives 49.55 % on LO
and LOB with a spread of 0.40 points over the 8 cycles, just inside the bench's 0.4.

Keeping LO and LOB complementary needs nothing more than the complementary inputs and the
two loops. The skew between LO's rising and LOB's falling crossing is at most 2.5 ps at the
corners (the duty bench prints it as ``skew_ps``). Cross-coupled inverters between the two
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
50 %    -0.36 mV      0 mV
45 %    -30.23 mV     -30 mV
55 %    +29.79 mV     +30 mV
======  ============  =========

The error amplifier has two stages. An NMOS pair of 4 um by 0.5 um with a PMOS mirror load of
the same size runs at about 12 uA a side, and a PMOS common-source stage of 8 um by 0.5 um with
a 25 uA NMOS sink drives CTL. Its tail and sink are biased from an NMOS diode fed by one more
leg of IREF's mirror. A 0.35 pF Miller capacitor with 10 kOhm in series sets the crossover. The
third stage and the inverter invert twice, so the loop is negative with the pair's mirror side
on the reference. With an odd count the template swaps the pair's inputs. The mismatch of the
loop sets the duty's spread, since the loop removes every offset of the converter.

Settling and stability
~~~~~~~~~~~~~~~~~~~~~~

The loop cannot settle fast from an arbitrary state (review findings W1 and W2), so every
transient starts from the DC operating point, where the loops already hold LO and LOB at VDD/2.
From there the duty stays within 0.2 points of its final value after at most 17.4 ns over all
53 runs of the sign-off (the duty bench's ``settle_ns``).

``test_loop_stability`` checks the loop in two independent ways at three points. A step of
0.1 uA into side P's reference (about 3 mV) gives the closed-loop response of the per-cycle
duty, from which the crossover is estimated as 0.35 over the rise time. Then the loop is opened
for AC at the sensing resistor (a 1 MH choke for DC, a 1 F capacitor for the drive), .ac gives
the amplifier's H(f) from the resistor's far end to the loop's NMOS gate, and the return ratio
is T = -K H(f), with K the plant's slope (average LO against the gate's DC level) measured from
the duty and CTL before and after the step. The two crossovers must agree within a factor of
2, and the phase margin from T must be 45 degrees or more.

=====================  ======  =========  =========  ========  ========  =========
Point                  Step    Overshoot  Settling   From the  From T    Phase
                                          (5 %)      step                margin
=====================  ======  =========  =========  ========  ========  =========
tt, 27 C, 1.2 V        0.48    1.5 %      15.4 ns    32.3 MHz  20.6 MHz  78.2 deg
mos_ss, -40 C, 1.14 V  0.63    1.1 %      14.0 ns    37.9 MHz  26.0 MHz  76.0 deg
mos_ff, 125 C, 1.26 V  0.44    0.9 %      14.8 ns    34.5 MHz  24.7 MHz  73.3 deg
=====================  ======  =========  =========  ========  ========  =========

(Step in points of duty. K is 0.61, 0.68 and 0.92 V/V.) In trial runs of copies of the cell
outside the repository, a 0.25 pF Miller capacitor settled
faster (16.4 ns at worst) but hunted with 80 mVpp at its input at mos_ss, 125 C and 1.14 V,
where the smaller signal makes the plant steeper, and with 0.5 pF the duty had not come within
5 % of a reference step 19 ns after it.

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

The schematic figures of the sign-off (``signoff sim signoff/rotator.toml duty`` on the
netlist of this commit, and the same figures again from ``signoff run`` in the timed
``.ci/run`` of this landing):

==========================  =======  =======  ========  =========
Point                       LO       LOB      Settled   Current
==========================  =======  =======  ========  =========
tt                          49.91 %  49.94 %  15.4 ns   0.658 mA
mos_ff                      49.86 %  49.90 %  14.9 ns   0.684 mA
mos_ss                      49.90 %  49.93 %  14.9 ns   0.630 mA
res_low                     49.80 %  49.80 %  12.9 ns   0.680 mA
res_high                    50.02 %  50.11 %  16.4 ns   0.644 mA
mos_ss, -40 C, 1.14 V       49.89 %  49.91 %  15.4 ns   0.580 mA
mos_ss, -40 C, 1.26 V       49.97 %  50.05 %  14.9 ns   0.632 mA
mos_ss, 125 C, 1.14 V       49.51 %  49.49 %  13.9 ns   0.651 mA
mos_ss, 125 C, 1.26 V       49.83 %  49.81 %  12.9 ns   0.697 mA
mos_ff, -40 C, 1.14 V       49.86 %  49.90 %  15.9 ns   0.635 mA
mos_ff, -40 C, 1.26 V       49.91 %  49.96 %  13.9 ns   0.690 mA
mos_ff, 125 C, 1.14 V       49.68 %  49.71 %  15.4 ns   0.705 mA
mos_ff, 125 C, 1.26 V       49.80 %  49.82 %  13.9 ns   0.756 mA
==========================  =======  =======  ========  =========

The current is the comparator's own, through its VDD pin and without the inv_4 loads,
averaged over the 8 cycles. It stays under the plan's budget of 0.8 mA at every point, with
0.756 mA at mos_ff, 125 C and 1.26 V the highest. Over the 40 mismatch samples at tt the duty runs from 48.26 %
(LOB, sample 33) to 51.59 % (LOB, sample 40), with a standard deviation of 0.70 points on LO
and 0.78 on LOB, and every sample settles within 17.4 ns (sample 1).

The transient runs with a 10 ps maximum step. In a copy of the deck at tt a 2 ps step moved
the duty by 0.008 points and took 30.4 s against 6.8 s, and 15 ps and 20 ps moved it by 0.11
to 0.28 points. In the timed ``.ci/run`` runs of this landing a run took 6.3 s to 6.5 s of
ngspice analysis on average and 7.6 s at most, 332 s to 346 s for the 53 runs of the duty rows.

Supply step
-----------

A supply step reaches the trip points through the coupling capacitors (review finding W3). In
the block the input common mode follows VDD through the rotator's loads, so the step bench
(``benches/cml2cmos_supply.sp.j2``) drives each input pin by a current into the ``loads`` cell:
the core's DC current and a 2 GHz current of 50 mV peak. VDD steps by 50 mV with a 1 ns edge
after the loops have settled, and the same deck runs again without the step. The figures are the
largest difference in per-cycle duty and in LO's rising-edge time between the two runs:

=====================  ===========  ==========
Point                  Duty         LO edge
=====================  ===========  ==========
tt, 27 C, 1.2 V        +5.7 points  -17.6 deg
mos_ss, -40 C, 1.14 V  +6.7 points  -21.3 deg
mos_ff, 125 C, 1.26 V  -4.7 points  -14.8 deg
=====================  ===========  ==========

That is far over the 2 degrees of the stretch row phase_step, and it is the listed miss
``serac:miss:comparator_supply_step`` (``test_supply_step_edge_shift``). The step lifts every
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
to try, with the layout.

Start-up
--------

``make startup`` (``serac/comparator/startup.py``, outside CI) runs three starts at tt, at
mos_ss with -40 C and 1.14 V, and at mos_ff with 125 C and 1.26 V: VDD and IREF ramping together
from 0 over 1 us (with ``uic``, the input currents ramping with them), and full supply with every
loop node of both sides (sensed node, reference, amplifier nodes, CTL and the loop's gate) held
at VSS or at VDD for the operating point and released at t = 0. Each output must stay within
45 % to 55 % and within 0.2 points of its final duty within 1 us of the supply being complete,
and still toggle at the end. The table below is from the command that ``make startup`` runs
(``python3 -m serac.comparator.startup build/startup``), on the netlist of this commit. Times
count from the moment the supply is complete (1 us for the ramp), and the longest pause is the
longest time without a crossing after that.

=====================  ======  ======  ============  ==========  =======  =============
Point                  Start   Output  45 % to 55 %  0.2 points  Final    Longest pause
=====================  ======  ======  ============  ==========  =======  =============
tt                     ramp    LO      0.2 ns        5.7 ns      49.84 %  0.25 ns
tt                     ramp    LOB     0.4 ns        5.9 ns      49.84 %  0.25 ns
tt                     at VSS  LO      7.1 ns        23.7 ns     49.84 %  1.77 ns
tt                     at VSS  LOB     7.9 ns        23.4 ns     49.84 %  1.99 ns
tt                     at VDD  LO      2.7 ns        23.2 ns     49.84 %  0.43 ns
tt                     at VDD  LOB     7.9 ns        23.4 ns     49.84 %  0.71 ns
mos_ss, -40 C, 1.14 V  ramp    LO      0.2 ns        5.7 ns      49.78 %  0.25 ns
mos_ss, -40 C, 1.14 V  ramp    LOB     0.4 ns        5.4 ns      49.78 %  0.25 ns
mos_ss, -40 C, 1.14 V  at VSS  LO      4.7 ns        17.7 ns     49.78 %  3.30 ns
mos_ss, -40 C, 1.14 V  at VSS  LOB     4.5 ns        17.9 ns     49.78 %  3.51 ns
mos_ss, -40 C, 1.14 V  at VDD  LO      9.2 ns        24.2 ns     49.78 %  0.43 ns
mos_ss, -40 C, 1.14 V  at VDD  LOB     9.0 ns        24.4 ns     49.78 %  0.34 ns
mos_ff, 125 C, 1.26 V  ramp    LO      0.2 ns        8.2 ns      49.77 %  0.25 ns
mos_ff, 125 C, 1.26 V  ramp    LOB     0.4 ns        7.9 ns      49.77 %  0.25 ns
mos_ff, 125 C, 1.26 V  at VSS  LO      12.1 ns       23.2 ns     49.77 %  1.21 ns
mos_ff, 125 C, 1.26 V  at VSS  LOB     11.9 ns       22.9 ns     49.77 %  0.99 ns
mos_ff, 125 C, 1.26 V  at VDD  LO      5.6 ns        20.7 ns     49.77 %  1.50 ns
mos_ff, 125 C, 1.26 V  at VDD  LOB     5.9 ns        20.4 ns     49.77 %  1.26 ns
=====================  ======  ======  ============  ==========  =======  =============

Every case passes, the slowest (mos_ss, -40 C, 1.14 V from VDD) within 24.4 ns. In the ramp
the outputs already toggle before the supply is complete, and a start from either rail stalls
for at most 3.5 ns while the loop takes hold. The nine runs took 2001 s of CPU (0.17 s a
simulated ns) and 9 minutes on six cores.

Input capacitance
-----------------

``test_input_capacitance`` drives one input pin in .ac at 2 GHz with the other at AC ground and
takes C = Im(I/V) / (2 pi f). It gives 11.5 fF on INP and on INN at tt (11.2 fF at mos_ss, -40 C,
1.14 V and 11.6 fF at mos_ff, 125 C, 1.26 V), against the plan's budget of 30 fF a side. A
transient with a 1 mV sine on INP gives 11.8 fF from the current's quadrature part, the second
estimate that the test holds within 10 %. The kit's cap_cmim has no bottom plate, so the
schematic leaves it out. The layout will put the top plate on the input pin, so that the bottom
plate loads the gate side, and the extracted figure will include what is left.

Benches and tests
-----------------

===============================================  ============================================
Bench                                            Run by
===============================================  ============================================
``benches/duty.sp``                              ``signoff run`` (rows duty, duty_mismatch,
                                                 duty_range) and two tests
``benches/cml2cmos_ratio.sp.j2``                 ``test_reference_ratio``
``benches/cml2cmos_loop.sp.j2`` (step and .ac)   ``test_loop_stability``
``benches/cml2cmos_supply.sp.j2``                ``test_supply_step_is_measured``,
                                                 ``test_supply_step_edge_shift``
``benches/cml2cmos_input.sp.j2``                 ``test_input_capacitance``
``benches/cml2cmos_startup.sp.j2``               ``make startup``
===============================================  ============================================

The loop and start-up decks flatten the cell so that they can reach its inner nodes. The
figures that the project computes itself (duty, spread, period, settling time, crossover, phase
margin, step figures, edge shift, duty deviation, input capacitance, start-up times) have their
own tests on made-up records in ``tests/test_duty_bench.py``, ``tests/test_comparator_loop.py``
and ``tests/test_comparator_startup.py``.
