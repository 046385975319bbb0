Ring frequency follows the drive of the band lines
==================================================

With vco_en restored to the rails inside the oscillator, the ring still ran
1205 ppm slower with its static control lines behind 5 kOhm than behind
1 kOhm (open-loop runs of the whole loop with the pump off, band 11, vctrl
0.3641 V, tt, 5 fF on each line). With only the five band lines behind
5 kOhm it ran 1299 ppm slower, so the band lines carry nearly all of it.

Each band bit drives the gates of its bank switch in all three stages, up to
672 fins for bit 4, and the ring's swing couples into those gates through the
switch channels. Behind a driver's resistance the gates follow the ring, which
changes how much of the bank capacitance the ring sees.

Each band bit now passes an inverter pair inside the oscillator, the second
stage sized with the bit's weight (2 to 16 fins), so the line from the logic
sees one gate of one fin. The two open-loop runs then gave the same frequency
to 0.1 ppm (+1420.2 ppm from 3.0 GHz at 0.3641 V, tt). The ring runs 0.44%
faster at a given band and vctrl than with the gates on ideal sources, and the
osc bench's range rows were run again with the drivers in place.
