Lock criterion at 2.4 GHz, ff
=============================

The cold start to 2.4 GHz at ff calibrates to band 31 and code 3 as the band search and trim rule predict, and the lock flag rises about 5.0 us after enable. The output phase settles within 5 ps of its final value, but the frequency averaged over 32 reference cycles keeps peaks of 100 to 120 ppm to the end of the 12.5 us run (model bench, run model-ff). The last one, 12.05 us after enable, reads +104.5 ppm, so the lock criterion is never met for 2 us. The bench then counts that cold start as locking no earlier than 2 us before the end of its longest run (10.5 us after enable), so the lock_time row reads over its 10 us limit at ff rather than printing nothing.

The peaks are the modulator's quantization noise at N = 9.6 passed by the loop, which is widest there (7.3 to 7.7 MHz after trim at ff, against 6.0 to 6.3 MHz at tt, where the 32-cycle frequency of an earlier tt run peaked at 50 to 70 ppm). At 3.0 GHz (integer N) and 3.6 GHz the criterion is met 4.5 and 4.6 us after enable. The fix is not made: a lower loop gain at the fast corner, or a modulator with less noise near the loop bandwidth, would each move the bandwidth and peaking rows, and the model's detector averaging over a cycle should first be checked against the transistor detector at fractional N.
