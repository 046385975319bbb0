Divider bench cost with the ring as its source
==============================================

Driven by the ring at band 0, the div bench costs 555 CPU seconds at tt, 796 at
ss and 836 at ff (div bench, standalone runs, schematic), against a plan of 2
CPU-minutes a corner. Every divided period counted right at each corner.

The cost is set by the number of time points and by the device count. The
deck holds about 460 BSIM-CMG instances (306 in the divider, 77 in the ring, 66
in the kit buffers and inverter, and the loads), and each time point takes
about four Newton iterations of 5 ms each, so a point costs 19 to 22 ms. The
sweep of moduli 4 to 31 alone is 490 ring periods, and trap needs a cap of
5 ps at tt and ss (41 and 52 steps a period) and 3 ps at ff (55 steps), where
longer caps stop with "Timestep too small" on the divider's edges. The runs
took 29,747, 38,100 and 40,661 time points at tt, ss and ff.

Three changes brought the tt run down from about 1,350 CPU seconds, estimated
from a 10 ns run. The deck keeps trtol at its default under XSPICE (see the
note on the XSPICE trtol), the warm-up is three periods of 8 rather than four
of 12, and the modulator-like stretch is 10 seeded moduli rather than 16. The
shorter draw still moves the chain between two and three cells and between
three and four, up and down. At ff a 4 ps cap stopped at the first divided
edge, 0.66 ns in, and the bench now starts ff at 3 ps. An earlier ff run that
started at 4 ps took 900 CPU seconds, 21 of them in that attempt. The run
length leaves room for a ring about 9% slower than the osc bench's top figures,
which costs about 10 extra divided periods at each corner.

Note that a fault that reruns this bench at every corner costs as much again.
