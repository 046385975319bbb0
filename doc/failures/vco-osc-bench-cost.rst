Oscillator bench cost set by the Gear fallback
==============================================

The osc bench took 790 CPU seconds at tt (osc bench, tt, four levels of 10.5
slowest periods each at 50 steps a fastest period). Bands 21 and 31 stopped with
"Timestep too small" under trap integration, and the bench then ran every later
band with Gear order 2 at reltol 1e-4, which costs several times as much a band
and reads 0.1 to 0.2% lower than trap.

The stop does not depend on the band's period but on the length of the step.
With trap at 40 steps a period, every band whose step came out above about 8 ps
stopped (bands 12 to 31 at tt) and every band below ran. At ff a 6 ps cap
stopped bands 10 to 31, while 5 ps ran every band. The div23 load has static
latches, and the detector's latches stop the same way at long steps (see the
detector's step cap note).

The bench now caps the step at 6 ps over the process speed (7.6 ps at ss, 6 ps
at tt, 5 ps at ff), so the slow bands run under trap. A band that still stops
runs again in a deck of its own at half the step, and only then with Gear. Each
band is measured at the window's ends (0.20 V and vdd - 0.20 V), and the band
nearest 3.0 GHz mid window runs again with the middle level added for its gain
and current. Each level lasts 2 periods of settling and 4 of measuring at 40
steps a period, and a level needs 3 whole periods. After a 0.1 V step of vctrl the third whole period is within 0.02% of
the settled one (osc bench, tt, band 0), and 40 steps a period read 0.04% lower
than 50.

Shown by the osc bench at tt, ss and ff.
