Tracking interval of 16 cycles ran the code ahead of the bias filter
====================================================================

TRACK_INTERVAL had a floor of 16 reference cycles, so the tracker could step
the code every 64 ns. The ring's bias filter settles in 4 to 9 us, and the
comparators still see vctrl past the tap long after enough steps have been
issued. The code then overshoots, vctrl swings past the other tap, and the
code turns back further still.

The tracking bench's short_interval case shows it. The die warms 22.6 C in
20 us at tt with spread on and TRACK_INTERVAL written as 16. With the tracker
of commit 860f413 (rtl/drift_track.sv of 860f413 with the benches of
8b225b4, ``.venv/bin/python benches/tracking.py --case short_interval --jobs
1``, model), the code ran from 128 up to 240 and back down to 101 in 251
steps, vctrl reached 0.695 V and lock was lost at 98.40 us. The case failed
three checks.

The tracker now treats an interval under 512 cycles as 512 (2.05 us), about a
quarter of the filter's time constant at ss, and the register still reads
back the value written. The same case at commit 8b225b4 moved the code from
128 to 176 in 48 steps with no reversal and no loss of lock, and left 114.9 mV
below and 37.3 mV above vctrl in the window.

The tracking bench's code-end cases had written an interval of 64 to reach
code 255 quickly. They now slow the ring in 0.5% steps every 14 us, under the
0.62% that the code can follow in that time at 512 cycles, and walk the code
from 128 to 255 in about 360 us. The first try, with a step every 12 us,
outran the top codes and took vctrl 24.5 mV above the window while locked,
because near the top a 0.5% step of the ring needs more codes than near the
middle. With 14 us the room above was 29.4 mV (26.0 mV with the interval of
64 before).
