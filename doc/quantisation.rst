Quantisation study
==================

Even with ideal weights the rotator cannot hit every target phase exactly, because each axis
has only the integer gains -15 to +15. For M = 10 bits the constellation has 961 points, and
for N = 5 the table needs 32 of them, one every 11.25 degrees, within an amplitude window of W
dB. We computed the largest IPE of the table chosen from the ideal constellation for windows
of 0.25 dB to 3 dB, for N = 5 and also for N = 64 targets (N = 6), with the selection of the
code table (see the code table notes). The paper "A Wideband CMOS Linear Digital Phase
Rotator" reports about 0.7 degrees at 1.5 dB for M = 10 and N = 5 (Section II). We use that
as a point of comparison and not as a pass mark.

.. image:: quantisation.png

Window definitions
------------------

Each curve places its window by one rule. Full scale is 15 unit gains, the largest gain of one
axis, because a window above it has no point near 0, 90, 180 or 270 degrees.

======================  ======================================  ==============================
Curve                   Window                                  At 1.5 dB
======================  ======================================  ==============================
top at full scale       15 x 10^(-W/20) to 15                   12.621 to 15
centred on full scale   15 x 10^(-W/40) to 15 x 10^(W/40)       13.759 to 16.353
best placed             wherever the worst phase error is       12.871 to 15.297 (N = 5)
                        smallest, the highest of equal ones
======================  ======================================  ==============================

A target with no point within half a step in the window has no table, and the curve leaves
that width out. This happens with the top at full scale at 0.25 dB for N = 5 and up to 0.5 dB
for N = 6, and for every rule at 0.25 dB for N = 6. The selection aims at the targets
themselves, while IPE is taken relative to entry 1, so the two differ where entry 1 is off its
target. In the ideal constellation entry 1 sits exactly on 0 degrees in every window of the
three curves.

Results
-------

The figures come from ``python3 -m serac.rotator.study`` on this commit, which writes every
point into ``doc/quantisation.csv`` and the plot above. At 1.5 dB:

=====  =================  =====================  ===========
N      Top at full scale  Centred on full scale  Best placed
=====  =================  =====================  ===========
5      0.845 deg          0.699 deg              0.120 deg
6      1.226 deg          1.539 deg              1.226 deg
=====  =================  =====================  ===========

Points are named by their gains (g_I, g_Q). For N = 5 the best window reaches 0.120 degrees
from 1.5 dB on, while the window under full scale stays at 0.845 degrees out to 3 dB, because
its top keeps out the codes of amplitude 15.3 such as (-15, 3) at 11.31 degrees. The code
table uses the best-placed 1.5 dB window.

``tests/test_rotator_table.py`` holds the 1.5 dB point to a hand calculation. With the top at
full scale the window holds, near 11.25 degrees, (-14, 3) at 12.095 degrees, (-13, 3) at
12.995, (-13, 2) at 8.746 and (-14, 2) at 8.130, and (-15, 3) is out, so the error is
atan(3/14) - 11.25 = 0.845 degrees. The best window has its top on (-15, 3) and keeps (-12,
5), amplitude 13.0, just above its bottom at 12.871, so the worst entry is atan(5/12) - 22.5 =
0.120 degrees. The centred window loses (-12, 5), and 22.5 degrees is left between (-14, 6)
and (-15, 6), both atan(6/14) - 22.5 = 0.699 degrees off.

Why the paper's number differs
------------------------------

The paper does not say where its 1.5 dB window sits, and the answer depends on that more than
on the width. The right-hand panel holds the width at 1.5 dB and moves the top across every
amplitude of the constellation. The worst error then jumps between 0.12 and 4.9 degrees, and it
is 0.699 degrees for every top from 15.52 to 17.03 unit gains and from 11.0 to 12.08. A window
centred on full scale falls in the first of these ranges and gives 0.699 degrees, which agrees
with the paper's "about 0.7 degrees". We take it that the paper placed its window in a similar
way, but this is our reading and the paper does not state it. Our own window under full scale
gives 0.845 degrees, and the best-placed one 0.120 degrees.

``make tables`` writes the study again, and ``tests/test_rotator_table.py`` requires the
committed ``doc/quantisation.csv`` to equal a fresh one. The plot is drawn by the same run,
with matplotlib, and is not compared.
