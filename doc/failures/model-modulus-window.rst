Modulus window of the behavioural divider at long time steps
============================================================

To keep the model bench within its CPU time, the runs with the logic were given time steps of up to 0.5 ns and a reference without corners. The spread then read 9.0% of deviation error, 0.25% of modulation frequency error and 11.9 dB of peak reduction (model bench, tt, development runs), against 0.14%, 0.009% and 13.5 dB with 50 ps steps.

Two effects moved the held modulus. An adc_bridge sees the divided edge only at the next time point, so with 0.5 ns steps the new modulus could arrive after the divider's window, which closed at 20% of the cycle (0.8 ns). And at steps longer than the divider's tracking time (40 ps), trapezoidal integration rings about the new value instead of settling, so held values such as 11.13 and 12.41 were used for whole cycles.

The window now runs from 35% to 60% of the divided cycle, which leaves more than a 0.5 ns step for the modulus to arrive and holds at least two steps, and the runs with the logic use Gear order 2, which settles within a step. The same run reads 0.11% of deviation error, 0.004% of modulation frequency error and 13.9 dB.
