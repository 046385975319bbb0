Spread start in the power run
=============================

The co-simulation top writes the ratio, the 64 table entries, the manual codes and the spread enable one a reference cycle, so spread starts about 76 reference cycles (300 ns) after reset release. The profile then starts at its zero crossing, where the fraction is a few LSB, and the modulator's third stage carries only after some tens of divided cycles. On transistors the whole loop costs 10 to 30 CPU seconds a nanosecond, so reaching the spread state in the loop's own time would have cost over an hour of CPU for a few cycles of figures.

The power run therefore feeds both of the logic's clock inputs from a 50 GHz clock of the testbench until a handover at the first divided edge plus 3 ns, where the reference and the divided clock are both low. The fast cycles (186 at tt) cover the writes, the spread start and over 60 divided cycles of the profile. Until the handover the modulus lines are held at 12, so the divider counts as in the open-loop run that placed the reference. From the handover on, the logic runs on the loop's clocks and the modulator moves the divider, which the run checks by counting output cycles in each divided cycle. The fast clock feeds only the logic's inputs in the testbench and is outside the IP.

The fast clock took four tries (power run at tt, 17 ns each).

| fast clock | result |
|---|---|
| pulse source with 2 ps edges, running to the end | ran, but its corners held the step near 1 ps for the whole run (17,037 time points, 535 CPU seconds) |
| d_osc, stopped at the handover | 38 "time reversal" errors from the Icarus shim, up to 3.7 ps, 35 of them before the handover |
| triangle pulse with 10 ps edges | 76 time reversals and 176 rejected steps in the first 6.5 ns |
| pulse source with 2 ps edges, stopped after its cycles | 6,805 time points, 276 rejected steps after the handover, and 2 time reversals of 1.5 and 2.1 ps at 16.72 ns |

The shim reports a time reversal when ngspice backs up a rejected step to more than one Icarus tick (1 ps) before the time that Icarus has reached. Icarus cannot go back, so it goes on from its own time and the input change reaches the logic that much late. The modulator's moves change the modulus lines every divided cycle, and ngspice rejects steps around those edges, which the runs with the modulator idle do not see. The bench uses the last kind of clock, keeps the digital delays on the clock paths at 0.1 ps, and accepts a time reversal shorter than the 5 ps step cap. It counts and prints them, and fails on a longer one or on any other error line.
