Kick run read a slow period drift as phase shift
================================================

The first extraction of the ring's impulse sensitivity fitted every stretch between kicks with one common period, the median of all settled cycles. In the ss kick run (budget bench, band 4, 2.99 GHz) the linearity check then failed. The 4 fC kicks on a1 read up to 10.9% of the peak away from the 2 fC table at the same phases, against a limit of 10%.

The period was not constant. It fell by about 0.04 ps (120 ppm) over the 107 ns of kicks, as the filtered bias and the ring supply drift slowly from the operating point. With one period for the whole run, an error of 0.02 ps a cycle builds to about 0.08 ps over the four cycles between fitted crossings, against shifts of about 1 ps. The 4 fC kicks came last, where the drift had moved furthest from the median.

The extraction now fits the settled crossings of all stretches at once, as an offset for each stretch plus a common cubic trend in the crossing count, and takes each shift as the step in offset at its kick. The same run then gave a linearity spread of 1.7% of the peak. A test with a synthetic record whose period drifts by 0.04 ps over 300 cycles recovers a flat sensitivity within 1%, and it also showed that a kick just before a crossing can move that crossing ahead of the kick, so the last crossing before each kick is dropped unless it lies a tenth of a cycle ahead of it (``pytest tests/test_budget.py``).
