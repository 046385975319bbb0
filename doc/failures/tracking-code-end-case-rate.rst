Code-end cases slowed the ring faster than the top codes can follow
===================================================================

With the drift data measured by the drift bench in place of the provisional
figures, the tracking bench's end_no_recal and end_recal cases lost lock at
code 168 and never reached the code end (``.venv/bin/python
benches/tracking.py``, model). The cases slowed the ring in 0.5% steps every
microsecond to 70% of its frequency. The measured top code gives only x1.115
of the middle code's frequency (drift bench at tt, schematic), so above code
128 a step moves the ring by about 0.09% and not by the planned 0.34%. With an
interval of 64 cycles the tracker then follows at most 0.35% a microsecond,
and vctrl ran to the rail after about 14 us of slowing. A ring slowed to 70%
is also beyond the top code's reach, so the case could not have held lock at
the end even with time.

The cases now slow the ring in 0.5% steps every 4 us to 0.975 of the
frequency that the top code restores, read from the corner's drift data, so
that vctrl ends about 2.5% of frequency above mid-window, past the upper tap
and inside the window. Both cases pass (``--case end_no_recal --case
end_recal``): the code walked from 128 to 255 with lock held and vctrl at
0.470 V, track_end was set and cleared by its read, and with TRACK[1] set the
new calibration from code 128 relocked within 1 ppm of 3.0 GHz. Shares of
0.95 and 0.965 left vctrl above the window's top at the end, because the
ring's tuning flattens there and the top code's Kvco is 0.77 of the middle
code's.

Since the tracking interval has a floor of 512 cycles, the cases slow the ring
in 0.5% steps every 14 us instead (Tracking interval of 16 cycles ran the code
ahead of the bias filter).
