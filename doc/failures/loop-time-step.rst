Loop time step and run time
===========================

The whole transistor loop at 50 steps an output cycle (6.7 ps) stopped with "Timestep too small" 1.26 ns into the open-loop run (loop bench, tt). The settling run stopped the same way at its first reference edge with steps of 10, 20 and 50 ps, with trapezoidal and Gear integration alike, and with looser tolerances. With the step capped at 5 ps it ran, and the kit cells' parasitic networks in the detector and the buffers were where it stopped. At ff even a 4 ps cap stopped the settling run partway, so every loop run capped its step at 3 ps. At that step the whole transistor loop cost far more than CI allows, and the loop bench used split runs.

The kit cells are now gone from the loop decks. The detector is built of the project's own latches, the reference and the settling run's divided clock pass an inverter driver of the bench's own (refdrv), the clock-tree load is an inverter of the same input charge as a BUFx16f, and the static control lines are driven through 1 kOhm and 5 fF. The step was then tried again on 100 ns of the settling run and on the ten-cycle run at tt.

| run | step | CPU seconds | time points | result |
|---|---|---|---|---|
| settling, 100 ns | cap 3 ps | 246 | 33,674 | runs |
| settling, 100 ns | cap 5 ps | 176 | 20,327 | runs, phase errors within 0.7 ps of the 3 ps run |
| settling, 100 ns | cap 7 ps | 112 | 14,629 | runs, within 1 ps |
| settling, 100 ns | cap 10 ps | | | "Timestep too small" at 1.165 ns, the detector's first reset, with trapezoidal and Gear and with trtol of 1 |
| settling, 100 ns | cap 20 ps | | | stops at 1.118 ns |
| settling, 100 ns | marks 3 ps apart near edges, cap 20 ps | 206 | 25,535 | runs, but ngspice cuts the step to a tenth of the mark spacing after each mark |
| settling, 100 ns | marks 10 ps apart near edges, cap 20 ps | 95 | 10,761 | runs, within 1 ps |
| settling, 100 ns | marks 10 ps apart near edges, cap 50 ps | 90 | 8,240 | runs, within 1 ps |
| ten-cycle, 41 ns | cap 3 ps | 351 | 13,918 | 12 output cycles in each divided cycle |
| ten-cycle, 41 ns | cap 5 ps | 241 | 8,884 | 12 in each, the ring 265 ppm faster than at 3 ps |

The marks held at tt over 100 ns, but in 0.3 us runs at tt and ss with the 50 ps cap the settling run stopped at 1.26 and 1.29 ns, just after the last mark of the first reference cycle. The divided edge came 5 ps earlier than in the 100 ns trial. The likely cause is the behavioural divider, which opens its modulus window (a tanh edge about 32 ps wide, with a 40 ps tracking time constant) 120 ps after its own edge, so that in these runs the window fell just outside the marks. The settling run therefore has no marks and caps its step at 6 ps, between the 7 ps that held and the 10 ps that failed. The runs with the ring cap the step at 5 ps, 67 steps an output cycle. The ring's frequency depends on that step by a few hundred ppm, so the open-loop runs that aim the start use the same step as the ten-cycle and whole runs. At ff the first open-loop run stopped at 5 ps with "Timestep too small" at the reference driver's input (1.06 ns), and the ten-cycle run at 4 ps stopped 9.36 ns in, so a ring run that stops is repeated, from the aim, at 4 ps and then at 3 ps. The ff ring runs completed at 3 ps. The ff settling run stopped at 5.17 ns with its 6 ps cap as well, so the settling run is repeated at caps of 4 and 3 ps in the same way.

The CPU figures above were taken while the machine carried a load of about nine processes on eight cores. One 18 ns run of the preset search's oscillator deck took 30 CPU seconds on the idle machine before these changes and 70 to 77 under that load with the oscillator's new drivers, so the figures are high by a similar factor against an idle machine.

Later, a 0.4 us ff settling run on the loop bench's own deck completed with a 5 ps cap in 857 CPU seconds (ngspice outside the bench, eight-core machine under load), so the ff settling run now starts at 5 ps, with 4 and 3 ps as its retries. At tt a 7 ps cap over 0.4 us completed as well, with 58,429 time points against 67,828 at 6 ps and a lock error 0.2 ps from the 6 ps run's, so the settling run now starts at 7 ps at tt and ss, with 6, 5, 4 and 3 ps as its retries. Every stop of a settling run seen so far came within its first 6 ns, so a retry costs little.
