Pump bench at the crossings
===========================

The pump bench stopped in two of the four crossing cases (``make crossings``,
schematic). At ss and -40 C the operating point of seed 5 failed with a 1 GOhm
shunt on every node, with singular-matrix warnings at the detector's latch
nodes, and at ff, 125 C and 0.665 V the first oscillator run found only three
periods of band 12 in a level. The ring there is slower than the ff process's
period guess, which sets each level's dwell.

The bench now repeats a sample whose operating point fails with a 100 MOhm
shunt, which leaks under 0.03 fC a cycle at vctrl, and an oscillator run that
finds too few periods with twice the dwell. Both cases then passed, with a
worst spur of -82.6 dBc at ss and -40 C and -82.6 dBc at ff, 125 C and
0.665 V. The other two cases had passed at -79.2 and -83.2 dBc.

Shown by benches/pump.py with ``--at`` at each case.
