Band-end failure rule at the fast corner
========================================

With the first sequencer, a cold start to 2.4 GHz (N = 9.6) with the fast-corner oscillator ended in cal_fail with cause 1 (band at an end), although band 31 tunes from 2.246 to 2.626 GHz across the control window and reaches 2.4 GHz at about 0.32 V (logic bench, case cold_ff_2g4, model with the ff oscillator typed from the osc bench). The search counted band 31 at 0.50 vdd, where it runs at 2.471 GHz, 2.2 counts above the target count of 76.8. One band step between bands 31 and 30 is only 1.6 counts (50 MHz) at ff, so the rule of a count more than one band step from the target rejected a target that the band reaches well inside the window.

At the slow corner the same rule was loose at the other end. The step between bands 0 and 1 is 5.8 counts there, so targets up to about 3.87 GHz passed the search although band 0 stops at 3.835 GHz, and such a start would have ended later in the lock time-out (cause 3) instead of cause 1.

The band step does not measure how far a band reaches, which is set by its gain across the window. The end bands are now judged after the gain step instead, against the frequencies counted at the 0.36 and 0.64 vdd taps widened by a quarter of their difference on each side, which spans about the 0.20 V to vdd - 0.20 V window. The 2.4 GHz start at ff then locks on band 31 with vctrl at 0.315 V, and targets of 7.0 GHz at ss and 1.2 GHz at ff still fail with cause 1 (logic bench, cases cold_ff_2g4, unreachable_high and unreachable_low).
