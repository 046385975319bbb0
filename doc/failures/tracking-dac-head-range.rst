Tracking DAC reach limited by the fixed head
=============================================

The first tracking DAC replaced the ring-bias sink with ten gate-at-rail
stacks of the old kind and gave a current of x0.69 to x1.22 of code 128 over
the code, but the ring's fixed head moved only x0.87 to x1.06 (DC operating
point, band 16, vctrl 0.35 V, tt). The head runs with about 0.11 V across it
(vtop near 0.59 V), so it is a triode device and not a current source. More
reference current lowers vbp, raises vtop and leaves the head less voltage,
and the sinks, also in triode, lose Vds as vbpr falls.

The ring's own limit was then read with the head's gate forced to a fixed
voltage (schematic, ring.py development bench, vctrl at mid-window). With the
gate at 0 V, the most that the head can give, the ring reaches:

====================== ======= ======= =======
point                  band 0  band 16 band 31
====================== ======= ======= =======
tt                     x1.229  x1.373  x1.388
ss, 0.665 V, 125 C     x1.217  x1.415  x1.391
====================== ======= ======= =======

against the frequency at the normal reference. A head of 960 fins a half
reached x1.243 at band 0 at ss, 0.665 V and 125 C, and x1.61 at bands 16 and
31, so band 0 is limited by the stages themselves once vtop nears vdd. A wider
head also changes the ring of code 128: with 720 and 960 fins a half, trimmed
to band 16, band 0 moved by -0.5% and -1.7% against bands 16 and 31.

The DAC was kept on the present head, so that code 128 is the ring of today.
Its fixed part was cut from 160 to 96 units, which raises the reach as far as
the step at code 0 allows (0.50% at tt, band 16). The x1.37 reach at the top
code is not met, and a ring with more headroom at code 128 (a more starved
ring, or stages sized for a lower vtop) is needed for it.

Second attempt: a wider fixed head
----------------------------------

The fixed head was widened to 720 and to 960 fins a half, with the reference
diode scaled so that the ratio stays near 1/17 (43 and 42 fins, and 58 and 56
fins). At the same reference current the wider head gives the ring far more
current, so the fixed stack of the DAC was cut until code 128 on band 11 at tt
runs at the present ring's frequency (2.982 GHz). Every device of the stack
went from 30 fins to 12 fins for the 720-fin head and to 7 fins for the
960-fin head, which leaves roughly 38 and 22 of the 96 fixed units. The low
bits and segments were not changed.

These are development runs on copies of the ring deck (schematic). Each run
is the drift bench's oscillator deck with the output buffer and divider as
load, vctrl at mid-window and the tracking lines held at one code. It starts
from the DC operating point and runs 17 estimated periods with 2 ps steps, and
the frequency is taken over output rises 4 to 14. The script (``reach.py
VARIANT --corner tt|ss --kvco``) is a short development script outside the
tree and is not kept. The ss point is the ss corner itself (0.665 V, 125 C).
The present ring was run the same way for reference.

Reach, f0/f128 and f255/f128 at vctrl = vdd/2:

========================= ============== ============== ==============
ring, point               band 0         band 11        band 31
========================= ============== ============== ==============
present, tt               x0.757, x1.081 x0.701, x1.116 x0.692, x1.124
present, ss               x0.785, x1.072 x0.711, x1.118 x0.725, x1.114
head 720, tt              x0.477, x1.156 x0.417, x1.230 x0.411, x1.250
head 720, ss              x0.505, x1.134 x0.422, x1.232 x0.439, x1.228
head 960, tt              x0.338, x1.207 x0.290, x1.311 x0.286, x1.342
head 960, ss              x0.358, x1.176 x0.292, x1.315 x0.304, x1.313
========================= ============== ============== ==============

Code 128 (vctrl = vdd/2, Kvco from vctrl +-25 mV):

================ ======================= =================== ======= =======
ring, point      f at bands 0/11/31 GHz  Kvco/f, 0/11/31 /V  head mA vtop V
================ ======================= =================== ======= =======
present, tt      4.727, 2.982, 1.628     0.402, 0.546, 0.579 3.14    0.505
present, ss      3.688, 2.123, 1.025     0.379, 0.578, 0.554 2.06    0.468
head 720, tt     4.735, 2.984, 1.630     0.444, 0.602, 0.639 3.14    0.506
head 720, ss     3.736, 2.162, 1.043     0.397, 0.613, 0.590 2.10    0.471
head 960, tt     4.719, 2.968, 1.621     0.476, 0.641, 0.681 3.12    0.505
head 960, ss     3.754, 2.175, 1.049     0.415, 0.643, 0.619 2.11    0.472
================ ======================= =================== ======= =======

The wider head reaches x1.31 to x1.34 on the slow bands and x1.18 to x1.21 on
band 0, so it misses x1.37 at both points. Code 128 keeps its frequency and its
vtop, because the trim holds the ring on its own load line, so the head still
has about 0.19 V across it and stays in triode. Most of the gain comes from the
smaller fixed part, which gives the code a larger share of the reference
current. Code 0 then meets x0.71 with room, but one unit becomes about 1/38 and
1/22 of code 0's current instead of 1/96, so the step at code 0 grows about
2.5 and 4 times (estimated from the unit count, not run). The DAC sinks keep
their gates at the rail with only vbpr (0.26 V and 0.30 V at code 128) across
a stack of ten, so they act as resistors and lose current as the code lowers
vbpr. Kvco/f at code 128 rises by 10% (720 fins) and 17% (960 fins) on band 11, because the
head at its lower overdrive shunts less of the control current away from the
ring.

Third attempt: a more starved ring
----------------------------------

The ring was re-sized to run at a lower vtop at code 128, so that the head has
room to act as a current source. The stages went from 384 and 256 fins to 672
and 448 fins, the fixed MOS load from 3850 to 3800 fins a device, and the head
to 960 fins a half. The reference diode was made the trim, at a ratio near
1/13 to 1/14, which also raises vbpr and gives the DAC sinks more voltage. Two
fixed parts were run:

* fixed stack of 12 fins a device, diode of 76 and 73 fins (``reach.py starve2``)
* fixed stack of 7 fins a device, diode of 68 and 66 fins (``reach.py starve3``)

Code 128 on band 11 at tt ends 2.1% and 1.8% above the present ring. The runs
and the script are those of the second attempt. Bands 7 (tt) and 2 (ss) are the
ones that hold 3.6 GHz for the re-sized ring.

Reach, f0/f128 and f255/f128 at vctrl = vdd/2:

=============== ============== ============== ============== ==============
fixed, point    band 0         3.6 GHz band   band 11        band 31
=============== ============== ============== ============== ==============
12 fins, tt     x0.417, x1.323 x0.384, x1.420 x0.379, x1.446 x0.379, x1.453
12 fins, ss     x0.432, x1.284 x0.405, x1.329 x0.373, x1.476 x0.389, x1.428
7 fins, tt      x0.308, x1.352 x0.281, x1.459 x0.277, x1.489 not run
7 fins, ss      x0.323, x1.307 x0.301, x1.356 x0.275, x1.522 not run
=============== ============== ============== ============== ==============

Code 128 with the 12-fin fixed part (vctrl = vdd/2, Kvco from vctrl +-25 mV):

========== ======================= =================== ======= =======
point      f at bands 0/11/31 GHz  Kvco/f, 0/11/31 /V  head mA vtop V
========== ======================= =================== ======= =======
tt         5.011, 3.045, 1.651     0.627, 0.773, 0.770 2.92    0.421
ss         4.139, 2.333, 1.136     0.574, 0.804, 0.734 2.02    0.390
========== ======================= =================== ======= =======

The head now follows the code (x0.33 to x1.47 of its code-128 current with the
12-fin fixed part). Bands 7, 11 and 31 reach x1.37 at tt, and bands 11 and 31
at ss. The fast bands still miss. Band 2, which holds 3.6 GHz at ss, reaches
x1.329 and x1.356, and band 0 x1.28 to x1.35. The MOS load of the fast
bands grows with the ring's swing (the PMOS half inverts for a larger part of
the cycle as vtop rises), so there the frequency follows only about 0.7 of the
current. The DAC still compresses. At code 255 vbpr falls to about 0.26 V, and
the head current rises only x1.44 to x1.52 against about x1.8 by the unit
count.

The re-sized ring changes code 128 well beyond the reach:

* Kvco/f on band 11 is 0.773 /V at tt against 0.546 /V (42% higher), because
  the head in saturation no longer shunts the control current, so the control
  head and sink would have to be cut to about 31 fins.
* The band plan moves. Against the present ring, band 0 runs 6.0% and band 31
  1.4% faster at tt, and at ss every band runs 10 to 12% faster, so a trim at
  tt does not hold over the corners.
* The head current at code 128 is 7% lower at tt.
* At code 0 vtop falls to 0.26 to 0.32 V. Below about 0.30 V (ss with either
  fixed part, tt with the 7-fin one) the output tap, whose gate reaches only
  vtop, no longer crosses vdd/2, so the tap would need re-sizing. The
  frequency of those runs was read at the ring node.
* The step at code 0 grows with the smaller fixed part, as in the second attempt.

What a fix needs
----------------

Neither attempt reaches x1.37 on every band that holds a target. The fast
bands, which hold 3.6 GHz at ss, stay at x1.28 to x1.36 even with the head in
saturation. A fix needs a head that stays in saturation from code 0 to code 255,
DAC sinks that are current sources at the vbpr they see so that code 255 gives
close to its unit count, and a ring load whose capacitance does not rise with
the swing, so that the fast bands follow the current. The fixed part must stay
large enough for the step at code 0. Kvco/f must be brought back near 0.55 /V
by scaling the control head with the new vtop, and the band plan, the output
tap and the 3.6 GHz band at ss must be checked again.

Fourth attempt: a wider head trimmed by the reference diode
-----------------------------------------------------------

The second attempt cut the fixed part of the DAC to hold code 128, which
raised the step at code 0. Here the fixed part stays at 96 units and the
reference diode is widened instead, so that the wider head sits at a lower
overdrive for the same ring current and the code keeps its present share of
the reference. The head went to 960 and to 1440 fins a half, and the diode was
trimmed on band 11 at tt (diodes of 70, 85, 90, 100 and 120 fins a half for the
960-fin head, 130, 150 and 160 for the 1440-fin head). The kept trims are
90/88 fins (``reach.py h960r90``) and 150/148 fins (``reach.py h1440r150``).

The runs and the script are those of the second attempt, with one change: the
script now takes ``--vdd`` and ``--temp``, so the moved case that sets
margin_pct at tt (0.665 V and 125 C at the tt process) was run as well.

Reach, f0/f128 and f255/f128 at vctrl = vdd/2:

=========== ================= ====== ====== =======
ring        point             band   f0     f255
=========== ================= ====== ====== =======
present     tt 0.665 V 125 C  11     x0.729 x1.107
present     tt 0.665 V 125 C  22     x0.727 x1.111
present     tt 0.665 V 125 C  31     x0.732 x1.109
head 960    tt                0      x0.653 x1.165
head 960    tt                11     x0.592 x1.241
head 960    tt                31     x0.584 x1.261
head 960    ss                0      x0.676 x1.140
head 960    ss                11     x0.591 x1.241
head 960    ss                31     x0.608 x1.236
head 960    tt 0.665 V 125 C  11     x0.619 x1.213
head 960    tt 0.665 V 125 C  22     x0.618 x1.225
head 960    tt 0.665 V 125 C  31     x0.622 x1.221
head 1440   tt                0      x0.631 x1.206
head 1440   tt                11     x0.571 x1.303
head 1440   tt                31     x0.564 x1.330
head 1440   tt 0.665 V 125 C  11     x0.594 x1.269
head 1440   tt 0.665 V 125 C  22     x0.593 x1.285
head 1440   tt 0.665 V 125 C  31     x0.598 x1.280
=========== ================= ====== ====== =======

Code 128 and the step at code 0 (tt):

=========== ============== ============ ================== =================
ring        band 11 at 128 Kvco/f,      step 0 to 1,       head mA, vtop V,
            GHz            band 11 /V   band 16            vbp V at 128
=========== ============== ============ ================== =================
present     2.982          0.546        +0.508%            3.13, 0.506, 0.197
head 960    2.931          0.655        +0.628%            3.08, 0.503, 0.302
head 1440   2.884          0.701        +0.647%            3.03, 0.500, 0.342
=========== ============== ============ ================== =================

The head now follows the reference better (its current rises x1.25 and x1.32
from code 128 to 255 on band 11 at tt against x1.12 for the present head), and the ring
follows the head almost one for one. The reach still falls short of x1.37 on
every band, because the DAC's sinks, resistors with their gates at the rail,
give less than the unit count as vbpr falls, and because the head leaves
saturation as vtop rises toward the supply at code 255. The step at code 0
rises over the 0.6% target, since the frequency now follows the current more
closely, and Kvco/f at code 128 rises by 20% and 28%, because the head shunts
less of the control current. Code 128 itself stays within 3.3% of the present
ring, so a trim between 90 and 150 fins would hold the band plan.

What the arithmetic leaves
--------------------------

When the frequency follows the current one for one, a linear DAC with F fixed
units and a unit u gives a step of u/F at code 0, a top reach of
(F + 255u)/(F + 128u) and a bottom reach of F/(F + 128u). A step of at most
0.6% needs F of at least 167 units, and then the top code reaches at most
x1.43 and the bottom x0.57; these are the architecture's unit (0.34% of the
middle current) and range. So the plan leaves about 4% for every loss between
the DAC's units and the ring's frequency together: sinks that are current
sources at the vbpr they see, a head that stays in saturation up to code 255
at 0.665 V, and a ring whose frequency follows its current to within a few
percent. The present ring runs vtop near 0.47 to 0.51 V at code 128, which
leaves the head 0.16 to 0.20 V at 0.665 V and less at code 255, so none of the
four attempts comes near. A DAC whose step grows with the code (constant in
percent, about 0.26% a step for x0.72 to x1.39) would meet both the step and
the range with less current at code 255, but the tracking lines carry a binary
low part that cannot scale with the segment, so that needs new lines from the
logic as well as a new ring; it has not been tried.
