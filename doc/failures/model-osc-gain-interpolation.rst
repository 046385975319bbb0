Oscillator gain read low at the lock points
===========================================

The model bench fitted the period of bands 0, 16 and 31 as a quadratic in
vctrl over the control window (four levels from 0.20 V to vdd - 0.20 V) and
carried each term across the band code as a quadratic through those three
bands. At the bands that the search picks for 2.4, 3.0 and 3.6 GHz, runs of
the model bench's own oscillator deck at 25 mV either side of the fitted lock
point (schematic) gave a gain well above the fit's (model):

====== ======= ===== ============ ================= ===========
corner output  band  fit (GHz/V)  schematic (GHz/V) fit error
====== ======= ===== ============ ================= ===========
tt     2.4 GHz 17    1.205        1.393             -13.5%
tt     3.0 GHz 11    1.340        1.592             -15.8%
tt     3.6 GHz 6     1.603        1.877             -14.6%
ss     2.4 GHz 9     1.009        1.158             -12.9%
ss     3.0 GHz 4     1.231        1.480             -16.8%
ss     3.6 GHz 1     1.079        1.087             -0.7%
ff     2.4 GHz 31    1.396        1.495             -6.6%
ff     3.0 GHz 22    1.511        1.777             -15.0%
ff     3.6 GHz 15    1.677        2.000             -16.2%
====== ======= ===== ============ ================= ===========

The count between the gain taps was 2 to 5 lower in the fit than on the ring,
so at seven of the nine outputs the fit chose a pump code one or two steps
above the one that the ring's count gives (4 and 5 at 3.0 and 3.6 GHz at tt,
against 3 and 4).

The interpolation across the band code was not the main cause. A quadratic
fitted to the window sweep of each chosen band on its own still read the gain
at its lock point 11% to 14% low at tt (1.371 GHz/V at band 11). The ring's
gain peaks just below mid window and falls by about 40% towards the window's
top at every corner (band 11 at tt gives 1.59 GHz/V from 0.30 to 0.40 V and
0.93 GHz/V from 0.40 to 0.50 V), and a quadratic in the period cannot follow
that over the whole window. It flattens the gain in the middle, where the loop
locks. The interpolation added up to 6.5% at ss. The pump bench and the model
bench drive and load the ring alike, since the pump bench calls the model
bench's oscillator_band(), and the runs above repeat its 1.588 GHz/V at band
11 at tt within 0.3%.

The bench now measures band 0 over the window, which the divider's check at
the top of the range needs, and every other bank bit and band 31 at mid window
only. The period fit alone picks the bands of the three outputs, because the
search counts at mid window, where the shape has no effect. Those bands are
then swept at four levels over the span of the gain taps (0.36 to 0.64 vdd),
and each shape term is a quadratic in the code through them. The model bench
was run with this fit at tt, ss and ff (``model/bench.py --corner X``), and
the ring was run again at 25 mV either side of each new lock point. The fit's
gain (model) against the ring's (schematic) is then -6.1%, -5.4% and -4.0% at
tt, -1.7%, -4.8% and +6.7% at ss, and +3.1%, -5.4% and -6.2% at ff, for 2.4,
3.0 and 3.6 GHz. At 3.6 GHz at ss the fit's search picks band 0 while the
logic of the cold start picks band 1, as it did before, and there the fit is
+5.5% high. The tap counts equal the ring's or exceed them by one. The codes
are 3, 3 and 4 at tt, 3, 4 and 6 at ss, and 2, 2 and 3 at ff, which are the
ones the ring's counts give except at 3.0 GHz at ff. There the ring's 41
counts give code 3 by 0.1 of a code step and the fit's 42 give code 2. The
oscillator runs cost 8 to 25 CPU seconds more a corner. The loop bench at tt
(``model/bench.py --loop --corner tt``), whose transistor runs now take band 11
with code 3, read a largest per-cycle difference between the model and the
ten-cycle transistor run of 8.9% of its peak, against 12.5% with the old fit.

Up to 7% is left because the period form of the Verilog-A oscillator is still
quadratic in vctrl. A cubic through the window sweep of band 11 at tt follows
all nine of its measured points within 0.03%, so a cubic term in that form
would remove most of what is left.
