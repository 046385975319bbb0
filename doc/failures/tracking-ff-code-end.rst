Bottom code reached on the crossed ramp at ff
=============================================

With spread off (Tracker too slow on the crossed ramps with spread on), the crossed ramp
at ff, calibrated at 0.665 V and 125 C and moved to 0.735 V and -40 C in
400 us, held lock but ran the code to 0 and set STATUS.track_end, with vctrl
22.9 mV above the window's bottom at the end of the ramp.

The tracking bench takes the ring's drift as a straight line in supply and
temperature from the pushing table, measured at the corner's own point
(+118 %/V and -0.150 %/C at ff, 0.735 V and -40 C). Calibrated at 0.665 V and
125 C the ring then runs 33% below its table, and at the end of the ramp it
needs x1/0.67 = 1.49 of the calibrated frequency. The code's bottom end gives
x0.71 of the middle code's frequency, the architecture's least reach, which is
typed as a provisional figure. The rest came from vctrl.

The figures are provisional on both sides. The straight line from one side of
the corner gives more drift than the -25% to +37% that the drift bench
measured over the whole ranges, and the reach of the code ends will come from
the drift bench on the ring with its tracking DAC. The case stays in the bench
as it is, and the check that track_end is clear after the ramp will show
whether the measured figures leave room at ff.

The flag itself came from the spread's shortcut and not from vctrl outside the
dead band. At the end of the ramp vctrl was 0.330 V, between the lower tap and
mid-window. Once a code end was flagged only while the outer tap holds its
majority (Code end flagged inside the dead band with spread on), ramp_ff ended
at code 0 with track_end clear and passed all nine checks at commit 8b225b4
(``.venv/bin/python benches/tracking.py --jobs 1``, model). The code still
reaches 0 on this ramp, so the bench's straight-line drift at ff remains as
described above.
