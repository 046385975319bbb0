Drift tracking range
====================

The band and the pump code are calibrated with the tracking code at its
middle value of 128. After lock the tracker moves the code so that vctrl
stays near mid-window while the supply and the temperature drift (ravspread
architecture, Drift tracking). The code sets the current of the ring-bias
reference ahead of the bias filter, so its two ends must reach far enough to
bring a held band back to the target from any point of the supply and
temperature ranges. The drift bench measures that reach on transistors and
gives the drift_range row its figure, margin_pct, which must be 0 or more at
every corner.

Every figure on this page comes from the schematic (the ring with its tracking
DAC, its output buffer, the clock-tree estimate and one div23 input, the track
block, and the bias and pump for Icp x R) at commit 183a000 with local changes.
The loop figures come from the model. The runs were made with these commands,
one a corner::

   signoff sim -j 1 --out build/drift/signoff_tt signoff/ravspread.toml drift --corner tt
   signoff sim -j 1 --out build/drift/signoff_ss signoff/ravspread.toml drift --corner ss
   signoff sim -j 1 --out build/drift/signoff_ff signoff/ravspread.toml drift --corner ff

Outside signoff you can run the same bench with
``.venv/bin/python benches/drift.py --range --corner ss``, and add
``--at name=value`` for a crossing. It writes to build/drift_range.

What the bench does
-------------------

The bench works at five places of the corner's process, the four extremes of
0.665 to 0.735 V and -40 to 125 C and the corner's own point. At ss and ff the
own point is itself an extreme, so there are four. Every frequency is a short
transient of the ring at a held band, code and vctrl, started from its
operating point, with two settling periods and an even number of measured
periods (at least two, so that the alternation of the divider's input cancels).
The runs use trapezoidal integration with 50 steps a period and at most 5 ps,
and KLU. A run that stops on the time step is repeated at half the step
without KLU, and then with Gear.

1. At each place and for 2.4, 3.0 and 3.6 GHz the bench finds the band that
   the sequencer keeps, the one nearest the target at mid-window with code
   128, and its Kvco there, from vctrl 25 mV either side of mid-window.
2. Each calibrated band is moved to every other extreme. There the ring runs
   at codes 0, 128 and 255 with vctrl at mid-window. The room at the top is
   f255 / (1.01 x target) - 1 and the room at the bottom is
   1 - f0 / (0.99 x target). margin_pct is the smallest room, in percent, over
   all cases and both ends.
3. In each moved case the code that gives the target is found on a quadratic
   through the three codes, and the ring's Kvco at that code is divided by the
   Kvco at calibration. The largest rise and fall of that ratio are the gain
   change. A case whose code stops at an end is left out, because the loop
   then leaves the window anyway.
4. The loop analysis (model.corners, model) runs at the corner with the
   lowest and the highest Icp x R of the pump bench's ten seeds times each
   extreme of the gain change, at 2.4, 3.0 and 3.6 GHz. Its bandwidth and
   peaking are judged against the bandwidth row (4 to 10 MHz) and the peaking
   row (under 2.5 dB).
5. At the own point the bench runs band 16 at codes 0, 1, 127, 128, 129, 254
   and 255 with a 2 ps step and prints the step of each pair.
6. The track block's three comparators are swept slowly through their taps
   under the 250 MHz reference (3 mV a cycle, then 20 cycles held at the end
   of each window), once rising and once falling. The block takes vctrl
   through an RC input filter, which lags such a sweep by about 15 mV, so the
   sweep is read at the filter's output. That node has the DC level of
   vctrl, and the hold lets it catch up inside each window.
7. On the band that the own point keeps for 3.0 GHz the bench measures the
   figures that the tracking bench reads from tests/cases/drift_<corner>.txt.
   These are the frequency change at code 128 for one 10 mV supply step and one
   10 C temperature step either side of the own point (inside the ranges) with
   vctrl held at the own point's mid-window, the frequency and Kvco/f at codes 0
   and 255 against code 128, and the time constant of the ring bias filter
   from the -3 dB point of a small-signal run from a segment line to the
   filtered bias.

A band is moved to the extremes only, and not to the own point, because the
ring's frequency moves monotonically with supply and temperature. The own
point lies inside the ranges, so a move to it never needs more code than the
move to the extreme beyond it.

The bench prints these figures:

====================  ==============================================================
figure                meaning
====================  ==============================================================
margin_pct            smallest room for the +-1% spread at the code ends, in percent
reach_up_min          least f255 / f128 at mid-window over the moved cases
reach_down_max        highest f0 / f128 at mid-window over the moved cases
reach_up_needed       largest f255 / f128 that the spread needs in a moved case
reach_down_needed     smallest f0 / f128 that the spread needs in a moved case
step_max_pct          largest code step at the own point, in percent
kvco_rise, kvco_fall  largest rise and fall of Kvco with the code tracked
vc_*_rising_v         vctrl at which each comparator changes with vctrl rising
supply_pct_per_v      supply coefficient at code 128 on the 3.0 GHz band
temp_pct_per_c        temperature coefficient at code 128 on the 3.0 GHz band
code_f0, code_f255    frequency at codes 0 and 255 against code 128
code_kvco0,           Kvco/f at codes 0 and 255 against code 128
code_kvco255
filter_us             time constant of the ring bias filter, in us
cpu_s                 CPU seconds of the bench, ngspice included
====================  ==============================================================

Results
-------

The row fails at every corner. The top code is short in about two cases of
five, by up to 18.7%.

======================================  ============  ============  ============
figure                                  tt            ss            ff
======================================  ============  ============  ============
margin_pct                              -18.72        -18.11        -16.35
cases short of the spread               18 of 48      15 of 36      14 of 36
f255 / f128 over the moved cases        1.085..1.129  1.069..1.134  1.090..1.128
f0 / f128 over the moved cases          0.666..0.764  0.661..0.793  0.667..0.756
f255 / f128 that the spread needs       1.367         1.369         1.322
f0 / f128 that the spread needs         0.736         0.711         0.747
largest step (code 0 to 1)              0.503%        0.467%        0.517%
gain change, fall and rise              x0.737 x1.92  x0.740 x1.84  x0.728 x1.83
CPU seconds                             548           473           650
======================================  ============  ============  ============

The smallest room is set by the same kind of case at every corner. A band
calibrated at 0.735 V and -40 C, where the ring is fastest, is moved to
0.665 V and 125 C, where it is slowest, and code 255 then falls short of
1.01 x target.

======  =========================================================  =======
corner  case that sets margin_pct                                  room
======  =========================================================  =======
tt      2.4 GHz, band 22, calibrated at 0.735 V -40 C, at 0.665 V  -18.72%
        125 C, code 255 gives 1.970 GHz
ss      2.4 GHz, band 15, calibrated at 0.735 V -40 C, at 0.665 V  -18.11%
        125 C, code 255 gives 1.985 GHz
ff      3.0 GHz, band 22, calibrated at 0.735 V -40 C, at 0.665 V  -16.35%
        125 C, code 255 gives 2.535 GHz
======  =========================================================  =======

At ss one case is also short at the bottom. Band 0, calibrated for 3.6 GHz at
0.665 V and 125 C and moved to 0.735 V and -40 C, runs at 3.700 GHz at code 0,
3.82% above 0.99 x target. Every other bottom end has at least 3.9% of room.

The code steps stay under the 0.6% target, and the step falls from code 0 to
code 255 as planned. The steps at the own point on band 16 are:

======  ========  ==========  ==========  ==========
corner  0 to 1    127 to 128  128 to 129  254 to 255
======  ========  ==========  ==========  ==========
tt      +0.503%   +0.233%     +0.127%     +0.066%
ss      +0.467%   +0.234%     +0.122%     +0.069%
ff      +0.517%   +0.233%     +0.128%     +0.064%
======  ========  ==========  ==========  ==========

The comparators change within 6 mV of their taps at every corner. The
thresholds at the own point are below, from the track block with its input
filter, in a second run of the commands above. Every other figure on this page
is the same in both runs.

======  =================  =================  =================
corner  vc_hi up / down    vc_mid up / down   vc_lo up / down
======  =================  =================  =================
tt      0.4247 / 0.4168 V  0.3538 / 0.3469 V  0.2838 / 0.2786 V
ss      0.4031 / 0.3952 V  0.3360 / 0.3295 V  0.2683 / 0.2643 V
ff      0.4470 / 0.4368 V  0.3723 / 0.3637 V  0.2963 / 0.2923 V
======  =================  =================  =================

As shares of vdd these are 0.594 to 0.608 (vc_hi), 0.495 to 0.507 (vc_mid) and
0.397 to 0.406 (vc_lo).

Loop with the tracked gains
---------------------------

Kvco with the code tracked to the target changes by x0.73 to x1.92 from its
value at calibration. The rise comes from the low codes, where Kvco/f is about
1.8 times its value at code 128 (code_kvco0), because the control path's
current does not follow the code in this ring. The loop analysis at the seeded
Icp x R extremes (model) gives:

======  ==================  ==========  =========  ===========  ========
corner  Icp x R             Kvco        bandwidth  peaking      verdict
======  ==================  ==========  =========  ===========  ========
tt      x0.969 (seed 2)     x0.737      4.47 MHz   1.53 dB      inside
tt      x0.969 (seed 2)     x1.921      10.18 MHz  2.39 dB      misses
tt      x1.023 (seed 6)     x0.737      4.71 MHz   1.49 dB      inside
tt      x1.023 (seed 6)     x1.921      10.58 MHz  2.58 dB      misses
ss      x0.974 (seed 2)     x0.740      4.37 MHz   1.31 dB      inside
ss      x0.974 (seed 2)     x1.839      8.74 MHz   3.31 dB      misses
ss      x1.024 (seed 6)     x0.740      4.57 MHz   1.31 dB      inside
ss      x1.024 (seed 6)     x1.839      9.03 MHz   3.51 dB      misses
ff      x0.967 (seed 2)     x0.728      4.49 MHz   2.01 dB      inside
ff      x0.967 (seed 2)     x1.832      10.99 MHz  1.50 dB      misses
ff      x1.022 (seed 8)     x0.728      4.75 MHz   1.95 dB      inside
ff      x1.022 (seed 8)     x1.832      11.52 MHz  1.57 dB      misses
======  ==================  ==========  =========  ===========  ========

The figures are the same at 2.4, 3.0 and 3.6 GHz. Every falling gain stays
inside both rows. The rising gain misses the bandwidth row at tt and ff, and
the peaking row at ss and with the highest Icp x R at tt.

What the ring must reach
------------------------

For margin_pct to reach 0, code 255 must give about x1.37 of code 128 at
mid-window in the worst case (reach_up_needed), against x1.07 to x1.13 today.
That is the architecture's x1.37 target. The bottom end needs down to x0.711
(ss). Code 0 gives what each case needs except for band 0 at ss, which needs
x0.722 and gets x0.750, because f0 / f128 is highest on the fastest bands.
The top reach is limited by the ring's fixed head, which runs in triode near
vtop, and not by the DAC (Tracking DAC reach limited by the fixed head, in
the failure notes). A ring with more headroom at code 128 is needed before the
row can pass.

Drift data for the tracking bench
---------------------------------

The tracking bench reads these figures from tests/cases/drift_<corner>.txt.
They come from the same runs, on the band that the own point keeps for
3.0 GHz.

======================  =========  =========  =========
figure                  tt         ss         ff
======================  =========  =========  =========
own point               0.700 V    0.665 V    0.735 V
                        25 C       125 C      -40 C
band                    11         4          22
supply (%/V)            +147.5     +161.5     +118.0
temperature (%/C)       -0.1112    -0.0532    -0.1515
f0 / f128               0.7008     0.7401     0.6802
f255 / f128             1.1155     1.0953     1.1225
Kvco/f at code 0        x1.828     x1.861     x1.854
Kvco/f at code 255      x0.773     x0.780     x0.729
bias filter (us)        6.07       8.69       3.90
======================  =========  =========  =========

At ss and ff the coefficients are taken on one side of the own point only,
because that point is an extreme of both ranges.

Cost
----

The bench took 548, 473 and 650 CPU seconds at tt, ss and ff, against a plan
of about 180 a corner. With the hold in the comparator sweep the second runs
took 605, 486 and 843. Between 76% and 90% of the first runs is the ring's 160
to 200 transients, each 2.5 to 2.7 CPU seconds with the extracted kit cells of
the divider input. The comparator sweep took about 60 s at tt before the hold
and about 135 s with it, and at ff its first attempt at a 5 ps step stops, so
it runs again at 2.5 ps. To meet the plan without leaving out a case that the
row names, each ring transient would have to run in about a third of its time.
