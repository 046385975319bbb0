Code end flagged inside the dead band with spread on
====================================================

With spread on, the tracker steps the code every interval in which the middle
comparator never crosses, because vctrl is then farther from mid-window than
the triangle's own swing. At a code end the same rule set STATUS.track_end and
pulsed the recalibration request, even when vctrl had come back between the
middle and the outer tap. A calibration from that point stops the clock for
about 5 us with 80 to 150 mV of the window still left.

The logic bench's spread_end case holds the mean vctrl past the upper tap
while the code walks up, and from code 253 holds it at 0.385 V, halfway
between the middle tap and the upper one, with TRACK[1] set. With the tracker
of commit 860f413 (rtl/drift_track.sv of 860f413 with the benches of 8b225b4,
``.venv/bin/python benches/logic.py --case spread_end``, model), the code
reached 255, and two intervals later the request started a calibration at
267.82 us with STATUS reading 0x0089 (track_end set). The case failed five
checks. The tracking bench's ramp_ff case showed the same thing at the bottom
end. It held lock but ended at code 0 with vctrl at 0.330 V, inside the dead
band, and STATUS read 0x00c9.

A code end is now flagged only when the trip itself ends at the code end or
the outer tap holds its majority over the interval. The shortcut still steps
the code elsewhere, and the tracker stops at the end of the spread period as
before. At commit 8b225b4 spread_end held lock at code 255 for three spread
periods with the mean vctrl at 0.385 V, STATUS read 0x0049 and no request was
made. ramp_ff passed all nine checks, with the code at 0 and track_end clear.

The logic bench's read task takes the data on the falling edge after the
read's rising edge, which is the edge that clears track_end, so it always
shows the flag clear. The case samples STATUS on the rising edge instead, as
the tracking bench does.
