Supply pushing and drift at a held band
=======================================

The band is calibrated after enable and then held. The ring's current comes
from a supply-referred reference, so at a held band and a fixed vctrl the
output frequency follows the supply and the temperature. The loop follows a
drift by moving vctrl, and lock holds while the held band still covers the
target and its spread inside the control window, 0.20 V to vdd - 0.20 V.

With tracking enabled, the tracker also moves the tracking code of the
ring-bias reference, so that vctrl returns to mid-window and the window is
kept for supply droops. The band then covers the target for as long as the
code's ends reach, and this page gives the drift that the window alone
absorbs, with tracking off. Once the band no longer covers the target, loss of
lock is flagged, and with the register bit set a new calibration starts (see
the register map).

All figures on this page are from the schematic (the ring with its output
buffer, the clock-tree estimate and one div23 input on transistors), in the run
``.venv/bin/python benches/drift.py --pushing-only --out build/i7-cross/drift5``
at commit 96f3031 with local changes, which took 1,205 CPU seconds. The same
table ends every ``make drift``. That ring had no tracking DAC. On the ring
with the DAC at code 128 the drift bench's range run gives +147.5, +161.5 and
+118.0 %/V and -0.111, -0.053 and -0.152 %/C at tt, ss and ff, close to the
table below (Drift tracking range).

Pushing at 3.0 GHz
------------------

At each corner the band is chosen as calibration chooses it (the band nearest
3.0 GHz at mid-window) and vctrl is set to give 3.0 GHz on it. The supply is
then stepped by 10 mV and the temperature by 10 C with band and vctrl held,
inside 0.665 to 0.735 V and -40 to 125 C, so the ss and ff figures are taken on
one side of their corner only.

======  ===============  ====  =========  ============  =======  =====  =======  =======
corner  calibrated at    band  vctrl (V)  Kvco (GHz/V)  MHz/V    %/V    MHz/C    %/C
======  ===============  ====  =========  ============  =======  =====  =======  =======
tt      0.700 V, 25 C    11    0.360      1.60          +4,363   +145   -3.32    -0.111
ss      0.665 V, 125 C   4     0.317      1.49          +4,802   +160   -1.57    -0.052
ff      0.735 V, -40 C   22    0.349      1.78          +3,554   +118   -4.49    -0.150
======  ===============  ====  =========  ============  =======  =====  =======  =======

A supply step of 1 mV therefore moves the held ring by 3.6 to 4.8 MHz, and
the ring slows as it warms.

Drift that a held band tolerates
--------------------------------

The held band covers the target while its frequency at vctrl = 0.20 V stays
at or below 0.99 x 3.0 GHz and its frequency at vdd - 0.20 V at or above
1.01 x 3.0 GHz, so that the whole +-1% spread stays inside the window. Each
limit below is first estimated from the slopes of both window edges, and the
edges are then run again at the estimate and moved along the chord from the
calibration point, up to four times, until the room left for the spread is
within 0.1%. Each drift is taken alone, from the calibration point.

======  ===================  ============  ============  ============  ============
corner  window at 3.0 GHz    supply fall   supply rise   cooling       warming
======  ===================  ============  ============  ============  ============
tt      2.750 to 3.153 GHz   21.9 mV       beyond range  beyond range  39.3 C
ss      2.843 to 3.171 GHz   beyond range  26.3 mV       70.0 C        beyond range
ff      2.755 to 3.210 GHz   35.7 mV       beyond range  beyond range  40.2 C
======  ===================  ============  ============  ============  ============

Beyond range means that the limit lies outside the specification's supply or
temperature range from the calibration point, so the band covers the target
over the whole range on that side. Every limit inside the range was run again
and left between -0.06% and +0.11% of room (the ss cooling limit did not
settle within 0.1% in four runs and left +0.11%).

For the datasheet, a band held at 3.0 GHz with +-1% spread tolerates a supply
change of -21.9 mV to +26.3 mV and a temperature change of -70 C to +39 C from
the point where it was calibrated, each on its own. A supply fall and a warming
both slow the ring, so together they use up the window faster than either
alone. Over the whole supply and temperature ranges a held band moves by -25%
to +37% (``make drift``, five corner cases), far more than the window absorbs.
The tracking code is meant to take up the rest, so that a part calibrates
again only when the code reaches an end. On the present ring it does not
reach far enough. Code 255 gives only x1.07 to x1.13 of code 128 against the
x1.37 that the crossed cases need, so a band calibrated at 0.735 V and -40 C
still leaves the window on its way to 0.665 V and 125 C, by up to 18.7% of
the target (Drift tracking range).
