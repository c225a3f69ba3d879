Design review findings
======================

The plan of the phase rotator has several sets of review findings. The first set, R1 to R10,
is answered in the plan itself. The second set adds C1 and C2, found by reading the plan, C3,
found by reading the extracted netlists of the selector cells, and C4, found by running the
schematic summing core. L1 and L2 were found at the review of the first landing, V1, V3 and V4
at the review of the changed plan, W1 to W4 at the review of the comparator's plan and probe,
S1 at the fourth review, on the extracted core, X4 at the review that followed it, and K1, K2,
K3, Y1 and Y4 at the fifth review and the review of its issues. We checked each
with the shortest run that shows it. The table gives, for every finding, what goes wrong, how
we answer it and the test or run that covers it. A finding whose part is not built yet names
the step of the plan's order of work that will cover it, and its rows stay in
``signoff/pending`` until then.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - With Q lagging I the output phasor is -(g_I - j g_Q). A table built from g_I + j g_Q
       steps by -11.25 degrees and gives DPE near 22.5 degrees at every corner.
     - high
     - One convention for the ports, the benches, the model and the table generator
       (``serac/rotator/``, see the code table notes). The selector cells follow it: S high
       must give a negative v(OUTP, OUTN) / v(INP, INN).
     - The sign test, ``test_first_step_sign`` in ``tests/test_rotator_schematic.py``: the
       summing core ``rotator_sum`` with ideal tails in ngspice .ac at 2 GHz must give P(2) - P(1) = +11.25
       degrees within 0.5 degrees (+11.31 on this commit). ``make sign-test`` runs it alone,
       and the faults ``iq_swapped`` and ``axis_inverted`` in ``signoff run`` must make it
       fail. On the extracted core ``test_first_step_sign`` in
       ``tests/test_phase_extracted.py`` gives +11.34 degrees at tt, and the phase bench
       prints P(2) - P(1) at every corner and sample of ``signoff run`` (+11.338 to +11.339
       degrees at the corners, ``doc/core_benches.rst``). The cell-level sign is held by
       ``tests/test_selector_sim.py``.
   * - R2
     - The PSRR row read a figure no bench printed, and without mismatch the differential
       supply path is set by layout asymmetry alone, so the row could not fail.
     - high
     - A psrr bench with the rail fed through the stated R-C grid, run also over 40
       mismatch samples, with the hand estimate (about 74 dB) beside it.
     - Not built yet (step 5). Rows ``psrr`` and ``psrr_mismatch`` are pending.
   * - R3
     - The CI estimate was about 90 CPU minutes, not 60.
     - high
     - iqcal at typical only, the 961-code constellation by superposition, one ngspice
       session for the phase codes, and ``.ci/run`` held to 45 minutes on two cores.
     - A timed run of ``.ci/run`` under ``taskset -c 0,1`` on a clean clone at every landing
       that adds a bench, recorded in that landing's closing note. With the phase and dc
       benches of the extracted core it took 38 min 5 s to 38 min 20 s in three runs
       (``doc/core_benches.rst``), after the dc bench was cut to 343 of its 961 code pairs.
       With all 961 pairs in the sweep of K2 and the fault ``dump_path_removed``, two runs on
       commit ce1897f took 41 min 2 s and 41 min 3 s.
   * - R4
     - A self-biased inverter at ss, -40 C and 1.14 V has about 50 mV of overdrive, so the
       LO never reaches mid-rail.
     - high
     - The plan's fix (a CML stage before the inverters) did not rescue it in a probe, so
       ``cml2cmos`` has four split-biased push-pull stages a side, whose NMOS and PMOS gates
       are coupled and biased apart, so both devices stay saturated with VGS + VSG above VDD
       (1.52 V at that point), and one inverter (``doc/cml2cmos.rst``).
     - Row ``duty_range`` on the extracted cell, 50.15 % to 51.35 % at its 8 points, and
       ``test_duty_where_the_plans_converter_stopped`` in ``tests/test_cml2cmos.py``, 51.31 %
       and 50.89 % at ss, -40 C and 1.14 V on the extracted netlist.
   * - R5
     - Trip-point offsets after the self-biased stage set the duty cycle, and the duty row had
       no mismatch samples.
     - high
     - A duty-correction loop on each side, which removes every offset of the converter and
       leaves only its own (0.6 V of sensed node a unit of duty, so 1 mV is 0.17 %).
     - Row ``duty_mismatch`` on the extracted cell: 49.21 % to 53.62 % over 40 samples,
       standard deviation 0.75 points on LO and 0.62 on LOB.
   * - R6
     - The gain table assumed less gm than the stated overdrive gives, so the smallest table
       code reached the comparator with less than 200 mVpp.
     - medium
     - The budget is taken at the smallest table code, at 2 GHz, at res_low and ss, from
       simulated gm.
     - The output amplitude bench (``serac/amplitude.py``, ``doc/output_amplitude.rst``) runs
       the summing core with the tail array, the loads and a stated wiring estimate at the
       five corners and holds the smallest table code to 250 mVpp at 2 GHz and the pair drains
       to 0.1 V of headroom at the largest code, the headroom also at the plan's crossings. The
       amplitude misses at every corner (106.8 to 112.8 mVpp) and is listed as
       ``serac:miss:output_amplitude``. On the extracted core the phase bench gives 113.1 mVpp
       (res_low) to 120.0 mVpp (res_high) at the smallest table code, against 250 mVpp. The
       sign-off prints that figure as the stretch row amp_min, and its goal ``spec.amp_min``
       fails and stands in ``signoff/pending`` with the zero-wiring bound that puts 250 mVpp
       out of reach (finding X2). The chain bench prints the comparator's input on the
       extracted block (step 4).
   * - R7
     - The pair sources sit lower than first estimated, so a plain diode reference leaves the
       tails 12 % to 16 % short, and at ss and 125 C the tail leaves saturation.
     - medium
     - A replica of the switch and pair source in the reference leg, sized at ss, -40 C and
       1.14 V, and ss at 125 C among the crossings.
     - The tail array has the replica leg (``doc/tail_array.rst``). ``tests/test_tail_dc.py``
       runs it under the schematic selector cells at tt, mos_ss, mos_ff and the crossings
       mos_ss at -40 C and at 125 C, both at 1.14 V. Every group is within 5 % of its nominal
       current (worst +4.2 % at mos_ff) and every tail's VDS is above its saturation voltage
       (least margin 15.4 mV at mos_ss, 125 C). The figures are in ``doc/tail_bias.rst``. The
       dc bench of the assembled rotator and the other crossings come later (steps 3 and 6).
   * - R8
     - A halved-tail fault that patched only the layout generator would fail LVS before the
       IPE row was ever simulated.
     - medium
     - The fault patches the generator and the schematic template together. The selector
       cells already draw both from one parameter set (``cells/selector.toml``), which such a
       patch can change once.
     - The fault ``weight4_tail_halved`` draws both weight-4 tails at half width in the tail
       mirror's generator and in the tail array's template. LVS matches, and the faults
       check of ``signoff run`` finds ipe_max at 14.9 to 16.3 degrees over the five corners.
       ``weight8_select_swapped`` does the same for the select lines of weight 8 (165.75
       degrees). ``doc/core_benches.rst`` has both.
   * - R9
     - A layout check that found instances by cell name passed a flattened or renamed GDS,
       and equal lengths per layer passed an L-shaped route against its transpose.
     - medium
     - Instances come from the generator's record, and any missing, extra or renamed one
       fails. Symmetry is a reflected XOR of the two nets.
     - ``tests/test_layout_check.py``: ``test_flattened_copy_fails``,
       ``test_renamed_subcells_fail``, ``test_route_against_its_transpose_fails``,
       ``test_deleted_ring_fails``, ``test_shifted_trunk_fails`` and the input cases, and
       the fault ``guard_ring_deleted`` in ``signoff run``.
   * - R10
     - With a single-unit group, four one-device groups and the reference cannot all sit on
       the array centre.
     - low
     - Every unit is split into two halves placed point-symmetric about the centre.
     - ``tests/test_placement.py`` measures every group's centroid on the drawn rows of the
       selector cells. The 2D tail array splits its 32 units and its reference into halves
       (``doc/tail_array.rst``), and ``make check-layout`` measures every group's centroid on
       the drawn gates to one database unit. ``tests/test_tail_array.py`` holds it on the
       array and makes it fail on tampered grids.
   * - C1
     - The duty bench drives cml2cmos alone at a common mode no document sets. In the block
       the comparator sits DC coupled on OUTP and OUTN, about VDD - 0.4 V, so a pair sized
       at a 1.0 V common mode loses its tail headroom cold.
     - high
     - The case holds. At ss and -40 C, a 1 um by 0.13 um device at 31 uA has its source at
       0.245 V with the gate at 1.0 V and at 0.017 V with the gate at 0.74 V
       (``benches/probes/pair_source.sp``, run with ngspice 45 on the kit's models). The duty
       bench must therefore drive cml2cmos at the rotator's simulated output common mode for
       the same corner, temperature and supply, and the chain bench must hold LO duty at the
       duty_range points.
     - The duty bench (``benches/duty.sp``) takes its input common mode from the rotator's
       ``loads`` cell carrying the core's tail current, at the run's corner, temperature and
       supply: 0.889 V at tt against 0.888 V from the phase bench on the extracted core, and
       0.825 V to 0.951 V over the operating range. ``cml2cmos`` couples its inputs through
       capacitors besides, so the common mode reaches no gate. The chain bench is not built yet
       (step 6).
   * - C2
     - The mirror rule of the layout check (reflect one net, XOR with the other) cannot pass
       an A B B A pair, because net A joins the two outer halves and its reflection lands on
       itself. A crossed pair has the same problem.
     - high
     - The case holds, and the check was changed. The exact mirror rule holds outside the
       pair and array instances and outside any crossover box that the record names. Inside
       them the two nets must agree within 5 % in a geometric estimate of wiring capacitance
       and resistance. The row generator also gives both nets of a pair the same Metal1 and
       Metal3 inside the primitive, so they agree exactly there.
     - ``tests/test_layout_check.py`` (the generated cells pass, ``test_five_percent_compare``
       holds the limit in both orders) and ``make check-layout`` in CI.
   * - C3
     - The selector cells passed DRC and LVS, but their extracted netlists held a direct
       capacitance from each input to the output on its side, 1.17 fF of differential
       coupling in ``selector_w1`` and 3.31 fF in ``selector_x``. The INP and OUTP columns
       ran side by side over the height of the cell, and in ``selector_x`` the output columns
       passed the midpoint resistors, whose bodies carry the input. This adds the same
       vector at every code. Summed over both axes it is about 0.58 unit weights at 2 GHz,
       which gives about 4 degrees of IPE on the ideal 1.5 dB table, over the ``ipe_max``
       limit.
     - high
     - The cells were redrawn. A grounded Metal3 column runs between each input column and
       the output column on its side. Pair B is drawn upside down, so that its gate straps
       face those of pair A, because the outer gate strap of pair A (INN) had faced the outer
       drain strap of pair B (OUTP). The midpoint resistors of ``selector_x`` moved below the
       dump pair, where no output passes them. Every cell now gives -0.005 fF (budget
       0.2 fF), as listed in the selector cells' notes. In the core a grounded Metal2 line
       runs between the cells' top edge and the input lines, because without it the lower
       input line coupled to the cells' own output straps (0.77 fF an axis). Each axis of
       the core now gives -0.030 fF against its budget of 1.5 fF, bus included.
     - ``make coupling`` in ``make check`` on every cell and on each axis of the core after
       extraction (``serac/coupling.py``, ``tests/test_coupling.py``), the core's figure
       held to the sum of its cells' own in ``tests/test_rotator_core.py``, the .ac
       comparison at 2 GHz in ``tests/test_coupling_ac.py``, and the fault
       ``input_shield_removed`` in ``signoff run``.
   * - C4
     - The plan budgets the output at the smallest table code from the gain of one unit
       (0.105 at tt on ideal 400 Ohm loads) and an output pole of about 120 fF. In the
       schematic core the 32 conducting pair devices load each output with about 0.6 mS beside
       the load, and the extracted selector cells put about 235 fF of wiring on each output
       (the coupling between the outputs counted twice), so the smallest table code gives about
       110 mVpp at 2 GHz with a bus and the comparator added, against the comparator's 200 mVpp.
     - medium
     - Not fixed. The loads were sized from runs (310 Ohm, ``doc/loads.rst``), where the pair
       headroom at mos_ff, 125 C and 1.14 V caps R_L, and neither R_L nor the pair width recovers
       the amplitude. It needs less output capacitance in the selector cells and more gm per
       unit at the same drop, a change to the plan's operating point.
     - ``test_gain_per_unit_weight_by_hand`` in ``tests/test_rotator_schematic.py`` holds the
       gain to gm / (1/R_L + 32 gds) within 1 %. ``tests/test_output_amplitude.py`` judges the
       amplitude and the headroom at the five corners, and the miss
       ``serac:miss:output_amplitude`` stays in ``signoff/pending`` while it fails.
   * - L1
     - Parallel builds collided in the kit's PCell loader, which writes and removes fixed file
       names in the process's temp folder on import, so one of the fault copies that signoff
       builds side by side crashed with FileNotFoundError.
     - high
     - Every load of the library gets a private temp folder (``serac/pcells.py``).
     - ``tests/test_pcells_temp.py``: ``test_load_survives_a_blocked_shared_name`` fails on the
       old code every time, and ``test_builds_at_once_all_succeed_with_identical_gds`` runs four
       builds at once, twice. The faults check of ``signoff run`` builds the copies of its
       eight faults side by side on every CI run.
   * - L2
     - The extracted selector cells held 1.0 fF to 3.3 fF of differential coupling from INP and
       INN to OUTP and OUTN, a constant vector of about 0.58 unit weights over the block and
       about 4 degrees of IPE on the ideal table.
     - high
     - Shields and a redraw, held to 0.2 fF a cell and 1.5 fF an axis of the core (C3 above).
     - ``make coupling`` on every extracted cell and core axis, its 2 GHz .ac comparison in
       ``tests/test_coupling_ac.py``, and the constant vector of the phase bench on the whole
       extracted core: 0.0092 to 0.0095 unit weights at the five corners and at most 0.048
       over the 40 samples, against the goal of 0.1, which the sign-off judges through the
       stretch rows offset and offset_mismatch. ``test_planted_coupling`` in
       ``tests/test_phase_extracted.py`` holds its scale against a planted 1 fF an axis.
   * - V1
     - The duty loop compared LO averaged by an R-C filter with 0.75 VDD, but the average of a
       rail-to-rail LO is the duty times VDD, so the loop held the duty at 75 %.
     - high
     - The loop senses (LO + VDD)/2 through two equal unit resistors against a 3:1 divider of
       the same units.
     - ``test_reference_ratio`` in ``tests/test_cml2cmos.py``: an ideal square wave on LO gives
       a sensed node 0.43 mV under the reference at 50 %, and -30.31 mV and +29.58 mV at 45 %
       and 55 %, against 30 mV by hand (0.6 V a unit of duty). Then the duty rows.
   * - V3
     - A supply step moved the bare divider at once and the filtered sensed node only with its
       time constant, a false duty error of about 6 % of duty.
     - low
     - The reference gets a capacitor of two thirds of the sensed node's, so both nodes have
       the same 1.5 ns time constant (R/2 against 3R/4).
     - The supply-step case of ``tests/test_cml2cmos.py`` (W3 below), which steps the reference
       and the sensed node together. The step still moves the duty through the converter's
       gate bias, not through the loop's reference.
   * - V4
     - Half-sums of opposite table entries do not give the constant vector, because most
       opposite pairs are not bit complements, so weight errors stay in them, and ties at 0,
       90, 180 and 270 degrees can pair codes of different size.
     - medium
     - A least-squares fit of a g_I + b g_Q + c to the 32 entries (``serac/rotator/offset.py``),
       printed by the phase bench as ``offset_units``, with the cost of 0.1 unit weights
       corrected to about 0.9 degrees of IPE in the plan.
     - ``tests/test_phase_bench.py``. The finding's own cover does not hold: with 1 % of random
       error on every unit tail of the numpy model the fit reads 0.01 unit weights or more in
       38 of 100 draws, and a planted 0.1 outside 5 % in 43 of 100, because weight errors are
       not linear in the axis gain. That is the listed miss
       ``serac:miss:offset_fit_weight_errors``. A second fit with one coefficient for each
       select line (``offset_cells_units``) reads under 1e-9 and the planted vector within
       1 %, and the phase bench prints both.
   * - W1
     - The loop cannot settle within 10 ns from an arbitrary state, and the CI budget rested on
       it.
     - high
     - Every transient starts from the DC operating point, where the loops already hold LO at
       VDD/2, and the loop is designed to be within 0.2 points of its final duty after 20 ns.
     - The duty bench prints ``settle_ns`` at every run: at most 17 ns over the 53 runs of the
       duty rows on the extracted cell (``doc/cml2cmos.rst``), and ``test_loop_stability`` at
       three points on the schematic (phase margin 82 to 88 degrees with the 0.5 pF Miller
       capacitor, the step's and the .ac crossover within a factor of 2). The CI sum with the
       duty bench is in the closing notes of the comparator's landings.
   * - W2
     - The duty figure could pass on a loop still moving, a half-rate LO read 50 %, and LOB was
       judged by nothing.
     - high
     - The post script prints ``duty_pct`` for LO and for LOB, each the worst of the 8 cycles
       after 20 ns, and refuses the run when they spread by more than 0.4 points or a period is
       more than 1 % off 500 ps.
     - ``tests/test_duty_bench.py``: a record still moving, a half-rate one, a good LO with a
       stuck or half-rate LOB, one cycle short, a glitch, the limits just inside and just past,
       and missing or garbled files. The sign-off judges both printed values.
   * - W3
     - A supply step upsets the converter through its gate bias: 15 % to 21 % of duty and up to
       48 degrees of LO edge in the probe.
     - medium
     - The step case runs with the input common mode following VDD through the rotator's loads,
       and every gate of a stage is biased through the same 20 kOhm.
     - ``test_supply_step_edge_shift``: -13.5 degrees at tt on the schematic (-15.7 at ss,
       -40 C, 1.14 V and -11.9 at ff, 125 C, 1.26 V), and
       ``test_extracted_supply_step_edge_shift``: -21.7 degrees at tt and -26.3 at ss, -40 C,
       1.14 V on the extracted cell, against the 2 degrees of the stretch row phase_step. That
       is the listed miss ``serac:miss:comparator_supply_step``, with four attempts in
       ``doc/cml2cmos.rst``.
   * - W4
     - The start-up cases never tried a real power-up, and a power-on pulse inside the cell would
       never fire on a supply that ramps over microseconds.
     - medium
     - No power-on circuit. Start-up is run outside CI with VDD and IREF ramping together over
       1 us and from either extreme state of the loop nodes.
     - ``make startup`` at tt, at ss with -40 C and 1.14 V, and at ff with 125 C and 1.26 V on
       the schematic, recorded in ``doc/cml2cmos.rst``: all 18 outputs within 45 % to 55 % and
       within 0.2 points of their final duty by 39.7 ns after the supply is complete, and none
       stops. ``make startup-extracted`` at tt on the extracted cell: all 6 outputs by 24.3 ns.
   * - K1
     - Driven by the extracted core at tt, the three-stage comparator's duty swung 41 % to 62 %.
     - high
     - A fourth push-pull stage, twice as wide, leads each chain.
     - ``make core-drive`` (the cases run are in ``doc/cml2cmos.rst``) and
       ``test_duty_at_the_rotators_amplitude``.
   * - S1
     - A phase sweep on the rc-extracted core does not fit in CI: every code needs its own
       operating point, and the default solver took 17 minutes for one operating point and two
       .ac runs.
     - high
     - KLU, compared once with the default solver, nodesets on the nodes that every code
       shares, and the sign-off on the c extraction with the rc figures at tt beside it.
     - ``doc/core_benches.rst``: 46 Newton iterations an entry at tt, KLU within 1e-5 of the
       default solver (``test_klu_against_the_default_solver``), and the rc figures at tt held
       within 0.25 degrees of IPE and DPE and 5 % of gain (``test_rc_extraction_beside``, 0.41
       against 0.20 degrees of IPE). The timed ``.ci/run`` of this landing is in its closing
       note.
   * - K2
     - The common-mode row is the spread over all 961 code pairs at every corner, but the dc
       bench of the sign-off kept one pair in three, and the skip was not listed.
     - medium
     - A ``.dc`` sweep of a code index in Gray order, with behavioural helpers that place the
       select lines and the changing cell's pair sources and tail at half steps and carry no
       current at the whole steps that are reported. Every one of the 961 pairs is solved at
       every corner, at 8.5 Newton iterations a pair against 41 for a cold start. The post script refuses a
       record whose bit nodes read back a code other than the one the sweep sets there.
     - ``tests/test_dc_sweep.py``: 20 pairs with 1 mV planted between IP and IN and between QP
       and QN, seven table entries among them, agree with operating points solved one by one
       within 0.01 uV of common mode and to six digits of differential output, on the core and
       on the copy with ``dump_path_removed``. ``tests/test_dc_bench.py`` holds the post script
       to a missing, doubled or garbled point and a code read back wrong. The trials that came
       first are in ``doc/core_benches.rst``.
   * - K3
     - ``make`` installed into the running interpreter, which Debian's own python3 refuses
       (PEP 668), so neither README command ran.
     - medium
     - ``make`` uses the active virtual environment or creates ``build/venv`` and runs every
       target from it, and ``.ci/run`` installs Debian's venv package when ensurepip is
       missing.
     - ``tests/test_setup.py`` (a fresh tree, an active environment, the install mark, the
       environment first on PATH, a missing environment and a half-made one), and ``make``
       and ``make check`` on a clean clone of commit 06b2038 with a folder whose python3 is
       /usr/bin/python3 (3.13.5) first on PATH and an empty HOME: ``make`` made build/venv and
       ended in 26 s, and ``make check`` ended with ``SIGNOFF OPEN`` and every fault caught.
   * - Y1
     - All 961 pairs at the old cost of about 0.73 s a pair would take about 58 CPU minutes and
       break the CI budget.
     - high
     - The sweep of K2 solves all 961 pairs in less time than the 343 of the old deck.
     - The timed ``.ci/run`` on commit ce1897f (``doc/core_benches.rst``, Run time): the dc
       bench took 101 s to 144 s of analysis a corner, 637 s (10.6 CPU minutes) for the five,
       against 1,251 s for 343 pairs before.
   * - Y4
     - The hand figure of the common-mode fault was half the true one, and a comparison of two
       benches on the common mode alone could not fail.
     - medium
     - The fault ``dump_path_removed`` removes the -1 cell's dump switch in the generator and
       the template together, and must fail cm_spread. Its hand figure is I_u R_L. The
       sweep and the operating points are compared on the differential output, which changes
       from code to code, with 1 mV planted at the inputs, on the clean core and on the fault's
       copy (K2).
     - The faults check of ``signoff run``, and ``tests/test_dc_sweep.py`` on the fault's copy.
       In the timed ``.ci/run`` on commit ce1897f the fault reads 17.51 mV (res_low) to
       21.07 mV (res_high), 19.30 mV at tt against 19.53 mV by hand, and 62.60 uA x 308.26 Ohm
       from meters in a scratch deck gives the bench's figure at tt (``doc/core_benches.rst``,
       Faults).
   * - V2
     - A comparator loop that settles in 25 ns would leave no room in CI for the duty runs.
     - medium
     - The benches start from the operating point and read the 8 cycles after 20 ns, and the
       post script refuses a run that has not settled (W1, W2).
     - The duty bench prints ``settle_ns`` in every run. In the timed ``.ci/run`` on commit
       ce1897f its 53 runs took 10 s to 15 s of analysis each, 590 s in all, and the whole run
       41 min 2 s on two cores (``doc/core_benches.rst``, Run time).
   * - X4
     - The CI items added up to 132 CPU minutes, not 90.
     - high
     - The phase bench runs on the c extraction with KLU and nodesets (S1), the dc bench
       sweeps its pairs from warm starts (K2), and pytest runs beside the sign-off on the second
       core.
     - The timed ``.ci/run`` of each landing on two cores, with the time of each check from
       ``report.json`` and each bench's analysis time from its logs. On commit ce1897f: 41 min
       2 s and 41 min 3 s, with the phase bench at 1,763 s, the dc bench at 637 s, the duty
       bench at 590 s of analysis and the faults check at 719 s (``doc/core_benches.rst``,
       Run time).
