Lock criterion at 2.4 GHz, ff
=============================

Failure
-------

The cold start to 2.4 GHz at ff calibrates to band 31 and code 3 as the band search and trim rule predict, and the lock flag rises about 5.0 us after enable. The output phase settles within 5 ps of its final value, but the frequency averaged over 32 reference cycles kept peaks of 100 to 120 ppm to the end of the 12.5 us run (model bench, run model-ff, with C2 = 1.6 pF). The last one, 12.05 us after enable, read +104.5 ppm, so the lock criterion was never met for 2 us. The bench counts such a cold start as locking no earlier than 2 us before the end of its longest run, so the lock_time row read at least 10.44 us at ff.

Cause
-----

The peaks are the modulator's quantization noise at N = 9.6 passed by the loop, which is widest there (7.3 to 7.7 MHz after trim at ff, against 6.0 to 6.3 MHz at tt). With C2 = C1/20 the third pole sat at 12.3 MHz, about three times the crossover, so above it the loop passed the modulator's noise, which rises as f^4 in phase, with only 1/f^2 of attenuation. A frequency error of 100 ppm over 32 reference cycles (128 ns) is 12.8 ps of output phase.

The size of the effect was checked with ``python -m model.modulator_noise`` (model): the linear loop of model/loop.py, set by Icp to a given bandwidth, carries the divider's phase error from a 16-bit MASH 1-1-1 at N = 9.6 over 2^17 reference cycles to the output. At 7.7 MHz of bandwidth and C2 = 1.6 pF the worst 32-cycle frequency in windows of 1,900 cycles has a median of 121 ppm and a largest of 143 ppm, in line with the bench's 100 to 120 ppm.

Fix
---

Attempt 1: C2 raised from 1.6 pF to 2.4 pF (third pole 8.4 MHz at tt). The same check at 7.7 MHz gives a median of 91 ppm and a largest of 105 ppm (``--c2 2.6e-12``: 87 and 100). The loop analysis (``python -m model.corners``, tt, ss and ff, 2.4 to 3.6 GHz, loop gain -25% to +33%) gives peaking at most 2.27 dB and phase margin at least 45.6 degrees, against 1.76 dB and 53.0 degrees before. The C2 steps tried in that analysis were 2.0, 2.2, 2.4 and 2.6 pF; 2.6 pF took the peaking to 2.52 dB at ss with the gain 33% high, over the row.

Result (model bench at each corner, sign-off run of commit d3b36ce, model): every cold start meets the criterion. The lock time is 5.03 us at ff, 5.04 us at tt and 5.26 us at ss. From 5.6 us after enable to the end of the 8 us run the worst 32-cycle frequency at ff, 2.4 GHz reads 90.6 ppm (52.4 ppm at tt and 53.9 ppm at ss), so about 9% of the row's 100 ppm is left there. That figure was read from the record of a development run of the same bench (``model/bench.py --corner ff``, identical lock figures) with the criterion's 32-cycle average, by a short script outside the project that is not kept. The margin is thin: at the 7.74 MHz that the model bench measures there after trim, the linear check's largest 32-cycle frequency over 1,900-cycle windows is 105 ppm, so a longer run than the bench's 8 us could see a peak over the row. The trim sets code 3 there from a gain count of 31, which is 6.99 units unrounded, so the width does not come from the trim's rounding; why the trimmed loop is widest at ff, 2.4 GHz (band 31, locked at 0.292 V) was not looked into. Peaking after trim is at most 1.76 dB (ss) and the bandwidth 5.05 to 7.74 MHz.

A modulator with less noise near the loop bandwidth, or the noise-cancelling path that the specification names as later work, would give more margin.
