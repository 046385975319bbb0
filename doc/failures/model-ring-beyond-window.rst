Loop model held lock far outside the window
===========================================

The behavioural loop of the logic and tracking benches faded the pump's current
linearly from full at 0.20 V from a rail to zero at 0.10 V, and extended each
band's tuning line straight past the window's edges. With that pump the loop
held lock with vctrl at 0.14 V.

The pump's current near the rails was measured with the cp_rails deck
(``.venv/bin/python -m benches.ngrun benches/cp_rails.sp --corner tt``,
schematic, code 3). It falls far less than the fade assumed. At tt the down
current is still 77% of its value at the window's edge 100 mV from its rail and
43% at 50 mV, and the up current 74% and 40%, with ss and ff within a few
percent of that. With these figures in the model, the logic bench's
ratio_step case no longer lost lock when RATIO_INT stepped from 12 to 13. The
loop followed 3.25 GHz on band 11 with vctrl near 0.62 V, where the straight
tuning line of band 11 gives about 3.25 GHz, and the tracker then moved the
code.

The ring itself does not follow that line. Band 11 at tt, run past both edges
(``.venv/bin/python benches/ring_beyond.py --corner tt``, schematic), gives
3.154 GHz at 0.50 V and only 3.172, 3.180 and 3.186 GHz at 0.55, 0.60 and
0.65 V, and at the bottom 2.754 GHz at 0.20 V and 2.702, 2.665 and 2.638 GHz
at 0.15, 0.10 and 0.05 V. Past the window the ring gains at most 1.0% at the
top and loses at most 4.2% at the bottom (1.3% and 3.6% at ss, 0.8% and 4.0%
at ff, each on the band held at 3.0 GHz).

The model now takes the measured pump shares and the ring's frequency past
the window as typed figures of each corner (tests/cases/drift_tt.txt and its
ss and ff files), applied to every band as shares of the band's frequency at
the window's edge. The ring flattens beyond the last typed point. With these,
the logic bench passes every case again (25 of 25,
``.venv/bin/python benches/logic.py --jobs 2``), and ratio_step loses lock
4.0 us after the step as before.
