Tracker too slow on the crossed ramps with spread on
====================================================

The tracking bench (``.venv/bin/python benches/tracking.py``, logic in Icarus
with the loop model and the provisional drift data of each corner) lost lock
on every crossed ramp of 400 us with +-1% spread: 10 losses at ss, 2 at ff, 7
warming and 3 cooling at tt, 22 in all. In each case the code moved only 3 to
5 steps before lock fell, and vctrl ran to the rail.

The tracker steps once when vctrl has been past a tap for an interval, and
then judges the middle comparator over its judging window before each further
step. With spread on that window is a whole spread period, 8064 reference
cycles, so the code moves at most one step in 32 us. That is 0.29 to 0.60% of
frequency in 32 us, or about 0.01 to 0.02% a microsecond, against the 0.04%
a microsecond that the ss ramp needs (-16.5% from 0.735 V and -40 C to 0.665 V
and 125 C with the provisional coefficients) and 0.06 to 0.07% at tt. A loss
of lock also clears the trip, so the count starts again once lock returns.

The ss and ff ramps were run once more with spread off, in a copy of the
testbench that differs only in leaving spread_en clear, outside the bench.
There the tracker steps every
interval of 512 cycles. At ss the code rose from 128 to 207 with no loss of
lock and at least 62.6 mV of room left in the window, through the droop too.
At ff the code fell to 0 with no loss and 22.9 mV of room left, and
STATUS.track_end was set, which the code's reach explains (Bottom code reached
on the crossed ramp at ff).

The tracker now steps every interval while the outer tap that tripped it
holds its majority over the interval, and also while spread runs and the
middle comparator has not crossed within the interval, because vctrl is then
farther from mid-window than the triangle's own swing. Only the decision to
stop is taken from the middle comparator's majority over a spread period. With
this rule the same bench and the same provisional data gave no loss of lock
in any case (``.venv/bin/python benches/tracking.py``, drift_losses = 0). The
ramps at ff and warming at tt then ran the code to its end, as in Bottom code
reached on the crossed ramp at ff.
