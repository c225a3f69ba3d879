Phase and dc benches of the extracted core
==========================================

Two benches hold the extracted ``rotator_core`` to the specification's phase and common-mode
rows. The phase bench runs every code of the fixed table at 2 GHz and gives IPE, DPE, the
output amplitude, the bandwidth and the constant vector that the layout adds to every code. The
dc bench runs the operating point of every valid code pair and gives the spread of the output
common mode. Both are plain ngspice decks that ``signoff run`` simulates on the extracted core
at the five corners, and the phase bench also over 40 fixed-seed mismatch samples at tt.

Benches
-------

``benches/phase.sp`` and ``benches/dc.sp`` are written from the code table by
``python3 -m serac.rotator.decks`` (``make decks``), and ``tests/test_phase_bench.py`` fails when
the committed decks differ from the generator's. Each deck writes its results into its run
folder with ``wrdata``, and a post script reads them and prints the figures:
``serac/rotator/phase_bench.py`` and ``serac/rotator/dc_bench.py``. A post script prints nothing
when an entry or a code is missing, a line cannot be read or a figure cannot be computed, and
exits non-zero, so that signoff records the run as failed.

The phase bench drives the core as the plan's port table has it. IBIAS is an ideal 25 uA
source from VDD, the inputs sit at 1.0 V with 50 mV of AC on each pin (200 mVpp differential
on each axis), Q lags I by 90 degrees, and the ten code bits come from ideal sources at 0 V or
VDD. For each of the 32 table entries the deck sets the code bits with ``alter`` and runs
``.ac`` at 2 GHz, which computes a fresh operating point first. Then it sweeps the 45 degree
entry (entry 5, g_I = -10 and g_Q = 10) from 10 MHz to 20 GHz and prints that entry's output
common mode and supply current.

============================  =========================================================
Figure                        How the post script computes it
============================  =========================================================
ipe_max_deg, dpe_max_deg      ``serac/rotator/phase.py`` on the 32 output phases
amp_min_mvpp, amp_max_mvpp    2 x the smallest and largest output magnitude, in mVpp
bw_ghz                        -3 dB against the sweep's 10 MHz point, in dB over log f
offset_units                  the fit of a g_I + b g_Q + c (below), abs(c) in unit weights
offset_cells_units            the same with one coefficient for each select line
unit_gain                     the mean of abs(a) and abs(b) over the differential input
first_step_deg                P(2) - P(1), the sign test of finding R1
model_residual_deg            the largest phase against the weighted-sum model, after the
                              common offset (``model.compare_entries``)
============================  =========================================================

The dc bench holds the inputs at 1.0 V with no signal and solves every one of the 1024 code
pairs in a ``.dc`` sweep of a code index, so that each pair starts from its neighbour's
solution. The index runs in reflected Gray order, one code bit changing at each step, and the
deck's behavioural sources turn it into the ten code bits. The post script drops the 63 pairs that
hold the refused code 16 (D[4:0] = 10000) on either axis and prints the spread of the output
common mode over the other 961, its two ends and the pairs that give them. It refuses the run,
with no figure and a non-zero exit, when a point is missing, out of order or there twice, when a
line cannot be read, or when the bit nodes read back a code other than the one that the sweep
sets at that point (``tests/test_dc_bench.py``).

The index steps by a half. At a whole index the code bits hold that position's code and every
helper of the deck carries no current, so each reported point is the extracted core alone. At
the half index before it the bits already hold the new code, and behavioural helpers pull the
nodes that the change moves to where the new code will put them: every select line and driver
node to its rail, and the two pair sources and the tail node of the cell that changes to the
levels of the same nodes in the weight-1 cell of the other axis, which does not change in that
step. Every cell runs at the same current density, so a conducting pair source sits at the same
level in every cell (0.2938 V at tt), and so do one that floats (0.8864 V) and the tail
(0.2527 V). The next whole step then starts within a fraction of a millivolt of its answer and
converges in two or three Newton iterations.

The pair sources of the weight-8 cells carry no label in the extraction, so they get no helper.
The sweep gives their two bits the two most significant places of the Gray code, where they
change three times in all, and runs as four ``.dc`` sweeps of 256 positions, each from its own
cold start, so that those bits change only between sweeps. In one sweep of all 1024 positions at
mos_ss, the 256 positions after the third weight-8 change cost 8,428 iterations, against 1,343
and 1,273 for the same positions in two sweeps from cold starts at 768 and 896. The bits of the
-1 cells take the next two places and change 12 times in all, because with the fault
``dump_path_removed`` the dump source floats when D[4] is low, and every change of D[4] then
costs a climb. ``test_every_helper_names_a_net_of_the_extracted_core`` holds the helpers' nets
to the extraction, because a helper on a missing net would make a node of its own.

``tests/test_dc_sweep.py`` holds the sweep to operating points solved one by one (the sign-off's
earlier deck, each pair from the nodesets with ideal code sources). Both decks get 1 mV from IP
to IN and from QP to QN, so the differential output changes from pair to pair and a point solved
as the wrong code would show. On a window of 128 positions that holds seven table entries, 20
pairs agree within 0.01 uV in common mode and to six digits in the differential output (0.35 mV
to 1.81 mV in magnitude), on the core as drawn and on a copy with the fault
``dump_path_removed``, whose common mode moves by 9.645 mV with D[4] of the I axis.

Cost of an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off used to solve each pair cold from the nodesets, at 41 Newton iterations and 0.61 s
of analysis a pair at tt. All 961 pairs at the five corners would then have taken about 49 CPU
minutes (57 in the last run of the former ``make dc-full`` over all of them, on commit a799954,
beside other work), so that deck ran 343 of the pairs in CI and the row cm_spread was not judged
as the specification writes it. The trials below ran outside the repository on the c-extracted
core at tt on one core, except the last, which is the tt run of this landing's timed
``.ci/run``, and the iterations are ngspice's ``rusage totiter``:

=================================================================  ===================  ================
Trial                                                              Iterations a pair    Time a pair
=================================================================  ===================  ================
The earlier loop of cold operating points, 31 pairs                41                   0.61 s
One ``.dc`` sweep in Gray order with no helpers, all 1024 codes    39.6 (8 fell back    0.50 s
                                                                   to gmin stepping)
The same, bit 0 alone stepped in 1, 2, 4 or 12 steps               37, 35, 42, 83
Nodesets on all 18 pair sources at 0.886, 0.6 or 0.45 V, 31 pairs  80, 152, 54          0.92 s to 1.96 s
The sweep with helpers on the select lines and pair sources        14.8                 0.17 s
The same with the tail nodes held too, one sweep                   8.5                  0.11 s
The same in four sweeps of 256 positions, the bench as it stands   8.9                  0.14 s
=================================================================  ===================  ================

A plain warm start saves almost nothing, and the reason is in the pairs. When a select bit
changes, one pair of that cell turns off, and its common source floats from 0.29 V up to 0.886 V,
just under the outputs, where the pair's subthreshold current meets the leakage of the open
switch. From the neighbour's solution Newton's method climbs that exponential by about n kT/q
(35 mV to 40 mV) an iteration, so one changed bit costs about 35 iterations, the same as a cold
start, which brings every off pair up at once. A nodeset cannot hold the floating level, because
it belongs to whichever pairs are off, and stepping the bit in smaller steps only spreads the
climb over more points, because the code drivers switch sharply. The helpers place the floating
source before the point that counts. Without a helper on the tail node the half step still cost
about 12 iterations. We take that to be because the switch that turns on has next to no
conductance in Newton's first step from the old state, which leaves the tail node to the
mirror's small output conductance. With the tail held as well, the half step and the whole step
together cost 8.5 iterations a pair over the whole sweep. A
resistor from every node to ground (ngspice's ``rshunt``, 24 iterations a pair at 10 MOhm) was
tried too and not taken, because it stays in the reported points.

The first form of the Gray sweep, without helpers, failed in a ``signoff run``: at mos_ff it fell
back to gmin stepping 112 times and then failed altogether (``Transient op failed, timestep too
small``), and at res_low it fell back 28 times and ran past 17 minutes. With the helpers no point
of the five corners falls back, the first one included. If ngspice ever did fall back, the
behavioural code bits would still settle at the code of the swept index, and the post script's
read-back check would refuse any other outcome.

Operating points
~~~~~~~~~~~~~~~~

Every entry of the phase bench needs its own operating point, which ngspice starts from zero
volts. Without help, the ideal IBIAS first meets its diode at 0 V, direct Newton iteration
fails, and each point falls to dynamic gmin stepping: 96 to 213 iterations in the first entries
at tt. Both decks therefore set ``.nodeset`` on IBIAS and the outputs, which are the same at every
code, and the phase bench then converges in 46 Newton iterations at every entry at tt. The dc
bench also sets the tails, the sense and the reference leg for its first point, which converges
in 31 iterations at tt. Until this landing the reference leg's two nodesets named
``xdut.xta.refd`` and ``xdut.xta.refs``, which the flat extraction spells ``xta_refd`` and
``xta_refs``, and ngspice ignored them with a warning. These counts come from trial decks run
outside the repository on the extracted core at tt, with the benches' options.

Both decks use ``.options klu``. The kit's own start-up file warns that KLU does not serve every
simulation, so ``test_klu_against_the_default_solver`` reruns the first two entries of the phase
bench with the default solver, and their outputs agree within 1e-5. The dc decks also set
``reltol=1e-5``. With ngspice's default of 1e-3 the tail bias settles 20 uV apart from a cold
start and from a neighbour's solution, both within that tolerance, and the output common mode
then reads 6.4 uV lower at the first point of the sweep than at the other 960. The tighter
tolerance costs no iterations on the core. The phase deck destroys every plot once its figures
are written, because ngspice keeps one plot an analysis and a loop of hundreds of them slows
every later vector lookup.

Extraction
----------

The sign-off extracts the core with ``parasitics = "c"``, set through ``[vars] core_parasitics``
in ``signoff/rotator.toml``. The rc extraction (15,246 resistors) serves signoff's extraction
and LVS, but its Newton iterations cost about 28 ms against 11 ms to 13 ms with c, and one run
of the phase bench took 91 s of analysis on it against 28 s on c (``make phase-rc`` and
``make mc`` on this machine, each beside five other runs). The dc bench on rc was not run: at
that cost its 961 operating points would take about 18 minutes a corner.
``test_rc_extraction_beside`` in ``tests/test_phase_extracted.py`` runs the phase bench on the
rc extraction at tt on every CI run (``signoff sim ... -D core_parasitics=rc``, as ``make
phase-rc`` does) and holds IPE and DPE within 0.25 degrees and the unit gain within 5 % of the c
figures:

============================  =========  =========
Figure at tt                  c          rc
============================  =========  =========
ipe_max_deg                   0.197      0.409
dpe_max_deg                   0.207      0.325
amp_min_mvpp                  116.9      113.2
bw_ghz                        1.688      1.633
unit_gain                     0.0450     0.0436
offset_units                  0.0093     0.0098
============================  =========  =========

The wiring resistance doubles IPE at tt, to 0.41 degrees, which still leaves 2.6 degrees of the
3 degree row, and costs 3.2 % of the unit gain, as the plan's fourth review measured.

Results
-------

The timed ``.ci/run`` of the landing that added these benches (``signoff run`` on the
c-extracted core) gives the phase figures below. The rows ipe_max, dpe_max and the two mismatch
rows are met at every corner and sample. The last two columns come from the dc bench of this
landing in its timed ``.ci/run`` (commit ce1897f, the first of the two runs under Run time), all
961 pairs at each corner:

=========  =======  =======  ==========  ========  =========  ==========  ==========  =========
Corner     IPE      DPE      amp_min     bw        offset     P(2)-P(1)   output CM   cm_spread
           (deg)    (deg)    (mVpp)      (GHz)     (units)    (deg)       (V)         (mV)
=========  =======  =======  ==========  ========  =========  ==========  ==========  =========
tt         0.197    0.207    116.9       1.688     0.0093     +11.339     0.8883      1.5e-6
mos_ff     0.198    0.207    119.6       1.721     0.0093     +11.339     0.8777      1.7e-4
mos_ss     0.196    0.206    116.8       1.657     0.0093     +11.338     0.8928      8.8e-7
res_low    0.199    0.207    113.1       1.834     0.0092     +11.339     0.9174      2.1e-6
res_high   0.195    0.206    120.0       1.571     0.0095     +11.338     0.8592      2.5e-6
=========  =======  =======  ==========  ========  =========  ==========  ==========  =========

The spread stays under 0.2 uV, the size of the solver's tolerance. The five corners took 9,110
to 9,947 Newton iterations and 101 s to 144 s of analysis each, 637 s in all, with no fall-back
to gmin stepping. The sweeps count every one of the 1024 codes, the refused ones included.

Over the 40 mismatch samples at tt the largest IPE is 0.99 degrees and the largest DPE 0.93
degrees, both in sample 26. P(2) - P(1) stays between +11.10 and +11.56 degrees, the smallest
amplitude between 114.1 and 120.5 mVpp, and the constant vector below 0.048 unit weights.

``make mc`` runs the same bench over 500 fixed-seed samples at tt. It ran once on this
machine (51 minutes on eight cores, 283 CPU minutes) and gave:

======================  ========  ========  ========  ========================
Figure                  least     median    99 %      greatest
======================  ========  ========  ========  ========================
ipe_max_deg             0.202     0.525     1.086     1.677 (sample 353)
dpe_max_deg             0.180     0.466     0.950     1.432 (sample 353)
amp_min_mvpp            111.4     116.4     120.4     121.6
offset_units            0.0002    0.021     0.050     0.066
first_step_deg          +10.92    +11.34    +11.57    +11.59
model_residual_deg      0.121     0.366     0.645     0.955 (sample 353)
======================  ========  ========  ========  ========================

Every sample meets the 3 degree rows, with 1.3 degrees to spare in the worst. IPE passes 1
degree in 13 of the 500 samples. The mean and sample deviation of max abs(IPE) are 0.55 and 0.19
degrees. The plan's review had estimated 1.2 degrees over 40 samples and 1.5 over 500 from a
numpy model with 1.4 % a unit tail.

The output common mode is 0.88826 V at tt and the same at every code within the solver's
tolerance at every corner. On the c extraction this is exact by construction: every cell always conducts through
one of two identical pairs (or the dump pair, whose gates sit at the input common mode), and
wiring capacitance has no part in DC. Without the dump path each axis whose D[4] is low would
take I_u out of the loads, as the fault ``dump_path_removed`` below shows.

The stretch row bandwidth is missed at every corner (1.57 GHz to 1.83 GHz against 4 GHz), and
the smallest amplitude stays near half of the 250 mVpp goal. Both come from the output node's
capacitance, which the output swing study takes up (``serac:miss:output_amplitude``).

Model and sign on silicon
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_phase_extracted.py`` runs the phase bench at tt with ``signoff sim`` and holds the
extracted core to the weighted-sum model of the code table: after the common offset of -50.08
degrees every entry lies within 0.066 degrees of the model, against the limit of 0.5 degrees.
P(2) - P(1) is +11.34 degrees, the sign test of finding R1.

Hand calculations
~~~~~~~~~~~~~~~~~

The smallest amplitude is held to a hand calculation at tt: the unit gain at 10 MHz (the sweep's
first point over abs(g) = 14.14 of entry 5 and 100 mV peak, 0.0697), times abs(g) = 13 of entry
31, times 200 mVpp, behind a single pole at the measured bandwidth. That gives 116.89 mVpp
against 116.94 mVpp from the bench (``test_smallest_amplitude_by_hand``, 10 %).

The common mode is held to the loads and the tail current at entry 1: 1.2 V - 310 Ohm x 16 x
63.0 uA = 0.8875 V against 0.88826 V from the bench (``tests/test_dc_bench.py``, 2 mV). 310 Ohm
is the loads' hand value from the kit's sheet and head resistance, and 63.0 uA the tail array's
unit current at tt (``doc/tail_bias.rst``).

The constant vector
~~~~~~~~~~~~~~~~~~~

A capacitance C from an input to the output on its side adds j omega C times the input to the
output at every code, which is omega R_L C over the unit gain in unit weights, whatever the
code. The phase bench fits it from the 32 entries. To check the fit and its scale, a copy of the
extracted netlist gets 1 fF from IP to OUTP, IN to OUTN, QP to OUTP and QN to OUTN, and the
same deck runs on it (``test_planted_coupling``). The constant moves by 0.067 unit weights
against 0.079 by hand. The hand figure takes R_L for the whole output resistance, which the
pairs' output conductance lowers, so it reads a little high.

On the core as drawn the fit gives 0.0093 unit weights at tt, well within the goal of 0.1, which
the sign-off reads through the stretch rows offset (five corners) and offset_mismatch (40
samples at tt). The
extracted netlist's own input-to-output coupling (-0.030 fF an axis) accounts for 0.0024 of it.
A run with every tail off (IBIAS at 1 pA, so no pair has gain) still gives 10 uV to 40 uV at the
output at 2 GHz, the size of the vector (42 uV), so the rest is the devices' own feedthrough,
which is not among the netlist's capacitors. The comparison with the netlist's coupling within 30 %
is therefore a listed miss (``serac:miss:offset_against_coupling``).

The fit of a g_I + b g_Q + c cannot hold weight errors, because a cell's weight error is not
linear in the axis gain. On the numpy model with 1 % of random error on every unit tail, it
reads 0.01 unit weights or more in 38 of 100 draws (largest 0.022), and a planted 0.1 reads
outside 5 % in 43 of 100 (largest 23 %). The second fit, ``offset_cells_units``, takes one
coefficient for each select line, which is the weighted-sum model with free weights. It reads
under 1e-9 without a planted vector and the planted 0.1 within 1 %, and on the extracted core
at tt it gives 0.0117 unit weights. Both fits are printed, and the goal stays on the first, the
fit that the plan names (Coupling budget). The first fit's leak is the listed miss
``serac:miss:offset_fit_weight_errors``.

Faults
------

Two planted faults must fail the row ipe_max in the faults check of ``signoff run``, and each
changes the generator and the schematic template together, so that LVS still matches and the
phase bench runs (finding R8):

============================  ======================================================  ==================
Fault                         Planted as                                              ipe_max
============================  ======================================================  ==================
weight4_tail_halved           both weight-4 tails (TI2, TQ2) drawn at half width      14.9 to 16.3 deg
weight8_select_swapped        S and SB of both weight-4 cells of weight 8 swapped,    165.75 deg
                              on both axes
============================  ======================================================  ==================

Halving the tail halves the weight in current, but the pair keeps its width, so its gain falls
less. The weighted-sum model gives 22.0 degrees of IPE for a weight of exactly 2 and 16.1 for
2.5, so the fault leaves the weight near 2.5.

A third fault, ``dump_path_removed``, must fail the row cm_spread. It removes the dump switch of
the -1 cell from the generator and the template together, so that cell's current stops when
D[4] is low, as in the paper. The dump pair and its midpoint resistors stay, with their sources
left without a path to the tail. Each axis whose D[4] is low then takes I_u out of the loads and
raises the common mode by I_u R_L / 2, so the spread over the pairs is I_u R_L, 63.0 uA x 310
Ohm = 19.53 mV by hand. The earlier deck of 343 pairs on a copy with the patch (``signoff sim``
at tt and res_high) gave:

==========  ==========  =============================  =============================
Corner      cm_spread   lowest common mode             highest common mode
==========  ==========  =============================  =============================
tt          19.30 mV    0.88826 V at (I 19, Q 17)      0.90756 V at (I 14, Q 13)
res_high    21.08 mV    0.85918 V at (I 19, Q 17)      0.88026 V at (I 3, Q 0)
==========  ==========  =============================  =============================

The lowest common mode is at a pair with D[4] high on both axes and the highest at one with D[4]
low on both, and at tt the 343 pairs take exactly four values, one for each state of the two
D[4] bits, 9.652 mV apart. The bench reads 1.2 % under the hand figure for two reasons, found
with current meters in a scratch deck at the two ends. The other 15 units of an axis pick up
about 0.6 uA when the -1 cell stops, so the loads lose 62.60 uA and not 63.0 uA, and the loads'
simulated resistance at res_typ is 308.26 Ohm, 0.56 % under the 310 Ohm hand value. Together
they give 62.60 uA x 308.26 Ohm = 19.30 mV, the bench's figure. In ``tests/test_dc_sweep.py``
the sweep of this landing moves the common mode by 9.645 mV with D[4] of the I axis on the
fault's copy, as the operating points solved one by one do. In the faults check of the timed
``.ci/run`` below, the fault fails cm_spread at every corner:

==========  ==========  ==========  ==========  ==========
tt          mos_ff      mos_ss      res_low     res_high
==========  ==========  ==========  ==========  ==========
19.30 mV    19.95 mV    19.02 mV    17.51 mV    21.07 mV
==========  ==========  ==========  ==========  ==========

The spread follows R_L, low at res_low and high at res_high, and its five dc runs took 125 s to
146 s of analysis each, one after another.

Run time
--------

``.ci/run`` ran twice on clean clones of commit ce1897f beside the shared folder, each with an
empty HOME, ``CI=true`` and ``taskset`` on two cores of its own, the two side by side. Both ended
with ``SIGNOFF OPEN`` and all 10 faults caught, in 41 min 2 s and 41 min 3 s, against the budget
of 45 minutes. The figures of the first run:

=============================================  ======================================
Part                                           Time
=============================================  ======================================
pytest (1187 passed, 12 listed misses), beside 15 min 56 s
the sign-off
drc, lvs and pex of the nine cells             92 s, 12 s, 23 s
spec (all runs of the three benches)           1,717 s
phase bench, 45 runs                           21 s to 67 s each, 1,763 s in all
dc bench, 5 runs of all 961 pairs              101 s to 144 s each, 637 s in all
duty bench, 53 runs                            10 s to 15 s each, 590 s in all
faults (10 of 10 caught)                       719 s, most of it the five dc runs of
                                               dump_path_removed (686 s)
=============================================  ======================================

The bench times are ngspice's own ``Total analysis time`` from each run's log, since
``report.json`` gives the time of each check and not of each bench. With two cores signoff ran
two runs at a time in the spec check, so its 1,717 s of wall time is well under the 2,990 s sum
of its runs. The faults check runs the five corners of one fault one after another, so
dump_path_removed, listed first, runs beside the other nine faults.

The landing before, with the dc bench at 343 pairs and no dump_path_removed, took 32 min 47 s and
32 min 52 s, and its faults check 181 s. The 343-pair bench cost 1,251 s of analysis for the five
corners in the timed run of the landing that added it, against 637 s for all 961 pairs now.
