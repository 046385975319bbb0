Settling run too short after the C2 change
==========================================

Failure
-------

With C2 raised from 1.6 pF to 2.4 pF (see the note on the lock criterion at 2.4 GHz), the loop bench at tt read a lock error of 20.78 ps over the last 50 reference cycles of its 0.3 us settling run, over the 20 ps of the lock_typical and lock_corners rows (``signoff sim signoff/ravspread.toml loop --corner tt``, schematic pump, detector, bias and filter with the fitted oscillator and divider). The same run gave 11.5 ps at ss and 14.9 ps at ff.

Cause
-----

The run starts from a 100 ps phase step. The divided edge crosses zero about 25 cycles in, undershoots to -20.7 ps near cycle 30 (120 ns) and then comes back on the slow tail that the filter's zero at 585 kHz sets. With 0.3 us (75 cycles) the last 50 cycles start at cycle 25, so the row read the undershoot rather than the lock. The larger C2 lowers the phase margin (54.9 degrees at the nominal loop against 61.2 before), which deepens the undershoot from about 15 ps to about 21 ps.

Fix
---

The settling run is 0.4 us (100 cycles), so its last 50 cycles start 200 ns after the step. A trial of the tt deck for 0.4 us with a 7 ps cap read -12.6 ps and -38.7 ppm (ngspice on the loop bench's own deck, outside the bench), and the ff deck with a 5 ps cap -8.2 ps and -46.8 ppm. The bench figures at 0.4 us are in the README. The run costs about a third more CPU than at 0.3 us.
