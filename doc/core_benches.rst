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

The dc bench holds the inputs at 1.0 V with no signal and loops over the code index
D_I + 32 D_Q in one ngspice session. It skips the pairs that hold the refused code 16
(D[4:0] = 10000) on either axis, sets the ten code bits and runs ``op`` for each pair it keeps,
and writes the output common mode with the code read back from the bit nodes. The post script
requires every pair of the bench exactly once and prints the spread, its two ends and the pairs
that give them.

In CI the bench keeps one pair in three: every valid pair whose I and Q codes add up to a
multiple of 3, and the table entries that this rule leaves out, 343 pairs in all
(``decks.dc_pairs``). They hold every I code and every Q code, every table entry, and every two
of the ten select bits in all four states (``test_the_bench_pairs``). With all 961 pairs, a timed
``.ci/run`` on two cores spent 12 minutes of CPU on each of the first two corners, and it was
stopped at 38 minutes with three corners and the faults still to run, on course for more than
50. The plan holds ``.ci/run`` to 45 minutes on two cores and
shortens a bench that breaks it before the bench lands, so this one was shortened. ``make dc-full`` runs all 961 pairs outside CI with the same deck
written at a stride of 1, and the common-mode figures below come from such runs.

The plan asked for one ``.dc`` sweep of a code index with behavioural code sources. We built it
first (Gray order, one bit changing at each step) and dropped it. The behavioural sources read
the swept node, so whenever a step did not converge from the last solution and ngspice fell back
to gmin stepping from zero volts, the code bits jumped between the first two iterations. In the
first ``signoff run`` with it, the sweep at mos_ff fell back 112 times and then failed
altogether (``Transient op failed, timestep too small``), and at res_low it fell back 28 times
and ran past 17 minutes. The loop of operating points runs from ideal sources, which set the
code from the first iteration, and converged at every corner.

Operating points
~~~~~~~~~~~~~~~~

Every code needs its own operating point, which ngspice always starts from zero volts. The
iteration counts in this section come from trial decks run outside the repository on the
extracted core at tt, with the benches' options (ngspice's ``rusage totiter``). Without help,
the ideal IBIAS first meets its diode at 0 V, direct Newton iteration fails, and each
point falls to dynamic gmin stepping: 96 to 213 iterations in the first entries at tt. Both
decks therefore set ``.nodeset`` on IBIAS and the outputs, which are the same at every code.
The phase bench then converges in 46 Newton iterations at every entry at tt, and the dc bench,
which also sets the tails, the sense and the reference leg, in about 39. Nodesets on the
code-dependent nodes (the select lines at mid-rail, or every pair source at its floating value)
were each slower in trials on the rc extraction. Much of the rest goes to the pair sources of
the switched-off pairs, which float up to about 0.87 V on subthreshold currents: in a probe of
one weight-1 cell with a mirrored tail, kept outside the repository, a 1 MOhm resistor from each
pair source to ground cut the operating point from 34 to 15 iterations.

Both decks use ``.options klu``. The kit's own start-up file warns that KLU does not serve every
simulation, so ``test_klu_against_the_default_solver`` reruns the first two entries with the
default solver, and their outputs agree within 1e-5. Each deck also destroys every plot once
its figures are written, because ngspice keeps one plot an analysis and a loop of hundreds of
them slows every later vector lookup. In a trial of 160 operating points the loop ran at 0.59 s
a point with the plots destroyed, and at half that speed and falling without.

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

The timed ``.ci/run`` of this landing (``signoff run`` on the c-extracted core) gives the phase
figures below, and ``make dc-full`` the common mode over all 961 pairs. The rows ipe_max,
dpe_max, cm_spread and the two mismatch rows are met at every corner and sample, and the 343
pairs of the CI bench give the same spread as all 961 at every corner.

=========  =======  =======  ==========  ========  =========  ==========  ==========  =========
Corner     IPE      DPE      amp_min     bw        offset     P(2)-P(1)   output CM   cm_spread
           (deg)    (deg)    (mVpp)      (GHz)     (units)    (deg)       (V)         (mV)
=========  =======  =======  ==========  ========  =========  ==========  ==========  =========
tt         0.197    0.207    116.9       1.688     0.0093     +11.339     0.8883      2e-8
mos_ff     0.198    0.207    119.6       1.721     0.0093     +11.339     0.8777      5e-8
mos_ss     0.196    0.206    116.8       1.657     0.0093     +11.338     0.8928      1e-8
res_low    0.199    0.207    113.1       1.834     0.0092     +11.339     0.9174      2e-8
res_high   0.195    0.206    120.0       1.571     0.0095     +11.338     0.8592      2e-8
=========  =======  =======  ==========  ========  =========  ==========  ==========  =========

``make dc-full`` ran once on this machine, its five corners side by side on four cores, in 24
minutes (666 s to 771 s of analysis a corner).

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

The output common mode is 0.88826 V at tt and the same at every code within 5e-11 V at every
corner. On the c
extraction this is exact by construction: every cell always conducts through one of two
identical pairs (or the dump pair, whose gates sit at the input common mode), and wiring
capacitance has no part in DC. A dump path left out, as in the plan's fault
``dump_path_removed``, would move it by about I_u R_L / 2, near 10 mV.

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

On the core as drawn the fit gives 0.0093 unit weights at tt, well within the goal of 0.1. The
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

Run time
--------

``.ci/run`` ran three times on clean clones of this landing beside the shared folder, each with
an empty HOME and under ``taskset`` on two cores of its own, the three side by side. All three
ended with ``SIGNOFF OPEN`` and every fault caught, in 38 min 5 s, 38 min 7 s and 38 min 20 s,
against the budget of 45 minutes. The figures of the first run:

=============================================  ======================================
Part                                           Time
=============================================  ======================================
pytest (748 tests, the extracted tests among   6 min 13 s
them)
drc, lvs and pex of the eight cells            35 s, 15 s, 15 s
spec (all runs of both benches)                1,628 s
phase bench, 45 runs                           23 s to 39 s each, 1,422 s in all
dc bench, 343 pairs, 5 runs                    216 s to 274 s each, 1,251 s in all
faults (8 of 8 caught)                         260 s
=============================================  ======================================

The bench times are ngspice's own ``Total analysis time`` from each run's log, since
``report.json`` gives the time of each check and not of each bench. With two cores signoff ran
two runs at a time, so the spec check's 1,628 s of wall time is well under the 2,673 s sum of
its runs.
