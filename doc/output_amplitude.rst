Output amplitude of the rotator core
====================================

The rotator core sums the currents of both axes into one pair of rppd loads, and its
differential output at 2 GHz drives the comparator. We hold two figures of the core at the five
corners of the specification (tt, mos_ff, mos_ss, res_low and res_high, all at 27 C and
1.2 V), with 200 mVpp differential on each axis and Q lagging I by 90 degrees:

==========  ======================================  ===================================================
Figure      Code                                    Limit
==========  ======================================  ===================================================
Amplitude   smallest of the table (13.0, entry 3)   v(OUTP) - v(OUTN) at 250 mVpp or more
Headroom    largest of the table (15.297, entry 2)  VDS - vdss of every conducting pair device at
                                                    0.1 V or more, at every point of the output swing
==========  ======================================  ===================================================

vdss is the drain saturation voltage of the PSP model. The headroom is also held at the
crossings of the operating range that the plan runs before the corners close. The core meets
the headroom everywhere and misses the amplitude at every corner, as described under Results.

Bench
-----

``benches/output_amplitude.sp.j2`` is rendered by ``serac/amplitude.py``. It holds the
summing core ``rotator_sum`` (``templates/rotator.spice.j2`` with the selector cells and the
loads from their own templates) with the schematic tail array on its tail ports, and these ideal parts:

=================  ==============================================================================
Part               Setting
=================  ==============================================================================
IBIAS              25 uA from VDD into the array's IBIAS
VCM                1.0 V, the gate of the replica pair source
Select lines       0 V or 1.2 V, the levels of ``codes.select_levels`` for each code
Inputs             2 GHz sines on a 1.0 V common mode, 50 mV peak on each of IP, IN, QP and QN, so
                   200 mVpp differential on each axis, with Q at -90 degrees. The same sources
                   carry a unit differential .ac signal on each axis, Q at -90 degrees.
Output wiring      lumped capacitors, see Wiring estimate below
=================  ==============================================================================

One ngspice session runs one corner. At the smallest code it runs an .ac at 2 GHz and a
transient, then it alters the select sources to the largest code and runs a second transient.
Each transient runs 2.5 ns with a largest step of 5 ps (100 points a cycle) and stores only the
last two cycles, from 1.5 ns on. With the estimated wiring the output's time constant is about
0.1 ns, so the window opens after more than ten of them. In one-off runs of the tt deck with
the first, heavier estimate (see below), a window at 4.5 ns moved the amplitude by 0.01 % and a
largest step of 2 ps by 0.02 %. The deck
prints:

==================  ==========================================================================
Result              Meaning
==================  ==========================================================================
ac_magnitude        magnitude of v(OUTP) - v(OUTN) in .ac at the smallest code, per volt of input
amplitude_small     peak to peak of v(OUTP) - v(OUTN) over the two cycles, smallest code
amplitude_large     the same at the largest code
common_mode         mean of (v(OUTP) + v(OUTN)) / 2 over the two cycles, largest code
headroom_<device>   least VDS - vdss over the two cycles, one for each conducting pair device
==================  ==========================================================================

The conducting pair devices are found from the select levels and the selector schematic. A
tail switch whose gate is high conducts, and the two devices whose sources sit on its drain and
whose drains sit on OUTP or OUTN are its pair. For an idle -1 cell that is the dump pair. At
entry 2 this gives 24 devices. The least value over the whole window covers the lowest point of
the swing and the moments around it. In a one-off run of the mos_ff deck with 500 Ohm loads and
the waveforms written out, the worst device had 63.5 mV at the lowest point of OUTP and 60.5 mV
as its least value over the cycle.

``serac/amplitude.py`` then reads the printed results. A missing or unreadable value, an error
line from ngspice or a missing corner fails the check with an error, and a run is never taken
as passing by default. The check reports the worst corner of each figure.

Wiring estimate
---------------

The outputs carry three kinds of wiring, and the bench adds each as lumped capacitors:

* The cells' own wiring. For every instance of the core (12 selector cells and the loads), the
  bench reads the cell's extracted netlist from ``build/extracted`` at run time. The
  capacitance between the cell's OUTP and OUTN becomes one capacitor between the outputs, and
  every other capacitor on OUTP (to ground, to the inputs, to the pair sources or to the
  shields) becomes one capacitor to ground on OUTP, and the same for OUTN. A cell with no
  extracted netlist is an error.
* The output bus of the assembled core, which is not drawn yet. ``cells/rotator.toml`` states
  it as one Metal3 line of 0.5 um for each output, 280 um long, with a grounded Metal3 shield
  1 um away on each side. The length is the width of the selector cells of both axes
  (2 x 100.3 um) and of the tail array (64.7 um), rounded up for the gaps.
* The comparator's input, 30 fF a side, the budget that the architecture gives cml2cmos
  (section Operating point and budgets).

The bus is estimated per um from the area and fringe capacitance of Metal3 in
``serac/tech.py`` and the sidewall coupling to the two shields. The sidewall comes from the
entry ``defaultsidewall allm3 metal3 37.679 -0.045`` of the nominal style of the kit's Magic
extraction rules, which Magic applies as 37.679 aF times the length over the space plus the
offset (-0.045 um):

===============================================  ==============
Part                                             aF per um
===============================================  ==============
area, 0.5 um x 11.994 aF/um2                     6.00
fringe, 2 x 31.352 aF/um                         62.70
sidewall, 2 x 37.679 aF / (1.0 - 0.045)          78.91
in all                                           147.61
===============================================  ==============

Over 280 um this is 41.3 fF a side. The first estimate put the shields at the minimum space of
0.21 um, where the sidewall alone is 456.72 aF/um and the bus 147.1 fF a side. As a check of
the formula at that space we drew a 100 um stretch of the line and its shields and extracted it
with Magic, outside the repository. Magic gave 221.6 aF/um to each shield against 228.4 from
the entry, but only 8.3 aF/um to substrate, because the shields take most of the fringe field.
The formula was not checked again at 1 um, where the shields take less of the fringe, so the
stated estimate, which keeps the whole fringe to substrate, should be on the high side there
too. A shield at the minimum space would cost more than a third of the output amplitude, so
the bus of the assembled core must keep its shields away from the output lines.

The run on this commit gives these parts (fF), the cells' figures from ``make extracted`` on
this commit:

=====================================  ==============  ==============  ==============
Part                                   OUTP to ground  OUTN to ground  OUTP to OUTN
=====================================  ==============  ==============  ==============
selector_w1, each of 2                 5.08            5.97            2.03
selector_w2, each of 2                 7.38            8.28            3.50
selector_w4, each of 6                 12.39           13.29           7.13
selector_x, each of 2                  7.55            7.62            2.86
loads                                  2.13            2.17            2.12
cells, sum over the core               116.46          125.65          61.69
output bus                             41.33           41.33
comparator input                       30.00           30.00
lumped in all                          187.80          196.98          61.69
=====================================  ==============  ==============  ==============

Note that the 62 fF between the outputs loads each side like 123 fF to ground for the
differential signal, and that OUTN carries 9.2 fF more than OUTP. The difference comes from the
selector cells (0.9 fF in each ``selector_w1``, ``selector_w2`` and ``selector_w4``), so the two
outputs do not have quite the same pole, which turns a common-mode disturbance on the outputs
into a small differential one.

Results
-------

These figures were made by ``python3 -m serac.amplitude`` on this commit, and
``python3 -m pytest -q -s tests/test_output_amplitude.py`` printed the same figures:

==========  ==============  ==============  ===========  ===========  ============  ==========
Corner      Entry 3, mVpp   Entry 2, mVpp   .ac x 0.2 V  Output CM,   Headroom, mV  Device
                                            mVpp         entry 2
==========  ==============  ==============  ===========  ===========  ============  ==========
tt          110.1           129.5           112.5        0.888 V      313.5         XI0.XPB2
mos_ff      112.6           132.4           115.1        0.877 V      245.0         XI0.XPB2
mos_ss      110.1           129.4           112.4        0.892 V      378.5         XI0.XPB2
res_low     106.8           125.5           109.1        0.917 V      342.6         XI0.XPB2
res_high    112.8           132.6           115.2        0.859 V      284.7         XI0.XPB2
==========  ==============  ==============  ===========  ===========  ============  ==========

The amplitude is 106.8 mVpp at worst (res_low) and 112.8 mVpp at best (res_high), against
250 mVpp. The headroom is 245.0 mV at worst (mos_ff), against 100 mV. The five corners took
14.1 s of CPU in ngspice in that run.

``test_headroom_at_crossings`` runs the same deck at the crossings and judges the headroom
alone. The test run gave:

==============  ======  ========  =======  ============  ==============  ============
Crossing        MOS     RES       Corner   Entry 3,      Output CM,      Headroom, mV
                                           mVpp          entry 2
==============  ======  ========  =======  ============  ==============  ============
ss_cold_low     mos_ss  res_typ   -40 C,   115.6         0.835 V         352.7
                                  1.14 V
ss_hot_low      mos_ss  res_typ   125 C,   96.9          0.825 V         258.6
                                  1.14 V
ff_hot_low      mos_ff  res_typ   125 C,   99.9          0.801 V         114.4
                                  1.14 V
ss_res_bcs      mos_ss  res_bcs   27 C,    106.7         0.921 V         407.2
                                  1.2 V
ff_res_wcs      mos_ff  res_wcs   27 C,    115.3         0.847 V         215.2
                                  1.2 V
==============  ======  ========  =======  ============  ==============  ============

The inputs stay at a 1.0 V common mode at 1.14 V. The crossing at mos_ff, 125 C and 1.14 V
sets R_L, as the loads' notes explain.

Second calculation
------------------

Two checks in ``tests/test_output_amplitude.py`` hold the bench against other figures at tt:

* The transient amplitude against the .ac magnitude times the 0.2 V input, within 10 %. The
  transient gives 110.14 mVpp and the .ac 0.56236 x 0.2 V = 112.47 mVpp, a ratio of 0.9792. The
  pairs compress a little at 200 mVpp, so the transient comes out about 2 % low.
* The lumped estimate against the same core with the extracted selector and loads netlists in
  place of the schematics, where only the bus and the comparator are lumped, within 5 % in .ac
  magnitude at 2 GHz. The lumped deck gives 0.56236 and the extracted cells 0.57262, a ratio of
  0.9821. The lumped estimate loads the outputs a little more, because it puts the coupling to
  nets that move with the signal (the inputs and the pair sources) to ground.

The miss
--------

The core does not reach 250 mVpp at the smallest code at any corner. It gives about 110 mVpp,
2.3 times short. The output pole, not the gain of the pairs, sets the figure: with about 190 fF
a side to ground and 62 fF between the outputs beside the devices' own capacitance, omega R_L C
is well above 1 at 2 GHz, so the gain is close to gm / (omega C) and the resistor corners hardly
move it. In one-off .ac runs of the tt deck with 500 Ohm loads and the first estimate, removing
every lumped capacitor gave 239 mVpp, so even the bare core is below 250 mVpp at 2 GHz. The
loads' notes (``doc/loads.rst``) give the attempts with R_L, the pair width and the unit
current.

The miss is listed as ``serac:miss:output_amplitude`` in ``signoff/pending``. ``test_corners``
judges both figures at all five corners and is expected to fail while the row stands, and it
fails once every corner passes, so that the row is removed. ``test_headroom`` and
``test_headroom_at_crossings`` judge the headroom alone and gate on their own.

With the first choice of 500 Ohm loads the headroom also failed, at mos_ff and res_high,
because the loads put the outputs near 0.69 V and 0.66 V at the largest code, and at mos_ff the
pair sources also sit higher, since the pairs need less VGS. At 440 Ohm the corners passed but
a pair device was in triode at mos_ff, 125 C and 1.14 V, so the loads were cut to 310 Ohm
(``doc/loads.rst`` gives the runs). With 500 Ohm the worst device was a Q-axis pair device,
because the output lags its inputs, so its lowest point fell close to the crest of the Q
inputs, when those pair devices have their gate high and their drain low together. At
310 Ohm the worst device is a pair device of the weight-1 I cell at every corner.
