Tail currents over corners and crossings
========================================

The tail array ``tail_array`` (``cells/tail_array.toml``, ``templates/tail_array.spice.j2``)
holds the unit tails of both axes and the reference that biases them. Each axis has six
groups of weights 1, 2, 4, 4, 4 and 1 (ports T<axis>0, 1, 2, 3A, 3B and X), 16 units in all,
and every group drains into the TAIL of its selector cell. A unit tail is two halves of five
1.6 um fingers at L = 0.5 um. The reference XREF is two halves of two fingers of the same
width and length, so the 25 uA of IBIAS gives 25 uA times 10 / 4 = 62.5 uA a unit.

Replica reference
-----------------

The pair sources sit low with their gates at 1.0 V, and the tails run at only 0.17 V to
0.30 V of VDS in the runs below. A plain diode reference would have its drain at its own VGS,
about 0.39 V at tt, and the tails would carry less than the finger ratio. The reference leg
therefore stacks a replica of the selector above the diode. IBIAS drives the drain of the
replica pair source XRP, whose gate is VCM, the input common mode. Below it sits the replica
switch XRW with its gate on VDD, and below that the diode XREF. The gate of XREF and of every
tail is the IBIAS net. The drain of XREF (node REFD) then sits at VCM minus the VGS of a pair
device and the VDS of a switch, which is where the tails' drains are.

DC bench
--------

``benches/tail_dc.sp.j2`` puts ``tail_array`` under the 12 selector cells of both axes, wired
as in ``templates/rotator.spice.j2``, with ideal 400 Ohm loads in place of the rppd pair.
Each group's port is joined to its selector's TAIL through a 0 V source, which reads the
group's current. IBIAS is an ideal 25 uA source from VDD, VCM and the four inputs are held at
1.0 V, and the select lines carry the full-swing levels of table entry 1 (g_I = -14,
g_Q = 0). The bench prints every group's current with the VDS and vdss of its tail device
(vdss is the PSP drain saturation voltage), v(IBIAS) and v(REFD). ``serac/tails.py`` judges
the printed results against these limits:

================  ================================================================
Limit             Rule
================  ================================================================
Ratio             every group within 0.5 % of its weight times the current of TI0
Nominal           every group within 5 % of its weight times 62.5 uA
Headroom          every tail's VDS above its vdss
================  ================================================================

Corners and crossings
---------------------

Each point is its own ngspice run in ``tests/test_tail_dc.py::test_point``, which prints the
figures below with ``python3 -m pytest -q -s tests/test_tail_dc.py``. Currents are per unit of
weight. Every input sits at the common mode and every group runs at the same current density,
so all tails share one VDS and the ratio error is at the simulator's precision. The ratio
limit therefore guards the wiring and the sizes of the groups rather than the bias.

=================  ======================  ================  ===========  ===========  ==========  ========  ========
Test case          Corner                  Current per unit  Worst ratio  Worst        Least VDS   Tail VDS  REFD
                                           (all groups)      error        nominal      minus vdss
                                                                          error
=================  ======================  ================  ===========  ===========  ==========  ========  ========
``[tt]``           mos_tt, 27 C, 1.2 V     63.003 uA         < 1e-6 %     +0.81 %      97.0 mV     248.5 mV  238.4 mV
``[ss]``           mos_ss, 27 C, 1.2 V     62.078 uA         < 1e-6 %     -0.67 %      48.1 mV     199.9 mV  207.7 mV
``[ff]``           mos_ff, 27 C, 1.2 V     65.127 uA         < 1e-6 %     +4.20 %      146.5 mV    297.5 mV  242.3 mV
``[ss_cold_low]``  mos_ss, -40 C, 1.14 V   61.820 uA         < 1e-6 %     -1.09 %      45.4 mV     172.2 mV  183.8 mV
``[ss_hot_low]``   mos_ss, 125 C, 1.14 V   62.755 uA         < 1e-6 %     +0.41 %      15.4 mV     209.7 mV  205.3 mV
=================  ======================  ================  ===========  ===========  ==========  ========  ========

All five points pass. The least headroom is at ss, 125 C and 1.14 V, where the tails sit at
209.7 mV against a vdss of 194.2 mV. The largest nominal error is at ff, where REFD sits
55 mV below the tails' drains and the tails carry 4.2 % more than the finger ratio. The sizes
are those of ``cells/tail_array.toml`` on this commit, and no replica or reference width was
changed for these runs.

Hand calculation
----------------

At tt the weight-1 tail must mirror IBIAS by the finger ratio, 25 uA times 10 / 4 = 62.5 uA.
``tests/test_tail_dc.py::test_unit_current_by_hand`` compares TI0 with this figure within 5 %,
so a factor of 2 or a wrong finger count fails. The run gives 63.003 uA, 0.81 % above the hand
figure.

Mismatch
--------

``tests/test_tail_dc.py`` also runs 40 mismatch samples at mos_tt_mismatch, 27 C and 1.2 V in
one ngspice session. The kit draws its mismatch with agauss in the device subcircuit when the
netlist is expanded. The deck therefore sets ``setseed`` to the sample's seed (1 to 40) and
calls ``reset`` before each operating point, which expands the circuit again with fresh
draws. The draw is made once per instance line, and the sigma of its threshold and mobility
terms is scaled by the area of all the instance's halves. A weight-4 group thus gets about
half the relative spread of a unit. ``test_mismatch_seed_repeats`` checks in ngspice 45 that
the same seed gives the same currents after a reset and the next seed other ones, and
``test_mismatch_samples_differ`` checks that no group repeats a current over the 40 samples.
The session took 13.6 s to 19.3 s of CPU in the runs made for this note.

``test_mismatch_sigma_per_unit`` prints the sigma of each group's current per unit of weight,
pooled over the groups of one weight. We give it two ways. Against the sample's mean, each
group is taken relative to the mean current per unit of all 32 units of its own sample, and
an error shared by every group drops out. Against the group's mean, each group is taken
relative to its own mean over the 40 samples, as a user of the block sees it.

============================================  ======================  =====================
Groups                                        Against sample's mean   Against group's mean
============================================  ======================  =====================
weight 1 (TI0, TIX, TQ0, TQX)                 1.885 %                 3.219 %
weight 4 (TI2, TI3A, TI3B, TQ2, TQ3A, TQ3B)   0.848 %                 2.672 %
============================================  ======================  =====================

The weight-4 sigma is 0.45 of the unit's, close to the 0.5 that four times the area predicts.
The architecture's estimate of about 1.4 % per unit is below the 1.9 % found here. The part
shared by every group of a sample is about 2.5 % to 2.6 % (the root of the difference of the
squared figures in either row). It can only come from the reference leg, because IBIAS and
VCM are ideal. Each figure rests on 40 samples and is uncertain by roughly 5 % to 11 % of
itself.

``test_mismatch_limits`` judges every sample by the nominal and headroom limits, and reports
the ratio error without judging it. Every sample keeps its headroom (least 77.1 mV, TQ0 at
seed 18). 12 of the 40 samples put a group beyond the 5 % nominal limit, the worst being TQX
at +9.26 % (seed 10). The worst ratio error, reported only, is 6.51 % (TIX, seed 3).

This case stays in as the listed miss ``serac:miss:tail_mismatch_nominal`` in
``signoff/pending``. While the row stands the test expects the samples to fail, and it fails
once they all pass, so that the row is removed. Most of the spread comes from the reference
leg, which moves every group of a sample together: it sets the block's current, and with it the
output amplitude and common mode, but not the ratios that set the phase. The reference's area
is fixed at 0.4 of a unit by IBIAS and the unit current, so a smaller spread needs a larger
bias current or a reference at a lower current density, and neither has been tried.
