# ravspread

ravspread is a spread-spectrum clock generator IP for the general clock of an SoC. It is a charge-pump PLL that makes 2.4 to 3.6 GHz from a 250 MHz reference on ASAP7 low-threshold FinFETs at 0.7 V. It can apply a centre spread of up to ±1% at 31.0 kHz (8064 reference cycles) to lower the peak emissions of the clock.

The spread is made in the feedback path. A third-order MASH modulator, clocked by the divided clock, drives a multi-modulus divider with a ratio that follows a profile stored in a 64-entry table. The profile is the least-squares solution of a finite-difference state-variable model of the loop, so that the filtered output frequency, not the divider ratio, follows the target triangle.

```
              +-----+   up    +----+        +-----+  vctrl  +-----+  ring  +--------+
 ref_clk ---->| pfd |-------->| cp |------->| lpf |-------->| vco |---+--->| outbuf |---> clk_out
              |     |   dn    |    |        |     |         |     |   |    +--------+
        +---->|     |-------->|    |        +-----+         +-----+   |
        |     +-----+         +----+           ^               ^      |
        |                        ^ iref        | force         | band |
        |                     +------+         |               |      v
        |                     | bias |     +-------------------------------+
        |                     +------+     | logic: mash3, spread_profile, |
        |                                  | presets (d_cosim in ngspice)  |
        |      fb_clk   +-----+  modulus   +-------------------------------+
        +---------------| mmd |<----------------------+       ^
                        +-----+                               |
                           ^------------ ring                 fb_clk
```

## Calibration

After CONTROL.enable is set, the logic powers the bias and the ring with the ring's bias filter bypassed for 80 reference cycles, finds the band by a counting binary search with a sixth step to the nearer neighbour, measures the gain between two filter taps, sets the 3-bit pump code from it, closes the loop and waits for lock. Lock is read from the running difference of divided and reference edge counts, so it works at fractional N and with spread on. A calibration that cannot succeed ends with cal_fail set, the pump off and lock low, and a register bit lets a loss of lock start a new calibration. The registers, the sequence and its cycle counts are in doc/register_map.rst.

## Results

Every figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off figures are those of `signoff run signoff/ravspread.toml` on a clean clone of commit 54fb916 with `.ci/run` (named the sign-off run below), except the loop bench at ff, whose figures there were voided by its retry messages and come from `signoff sim signoff/ravspread.toml loop --corner ff` at commit 009d44c. Rows that are not met or not built yet are in signoff/pending, which CI prints.

| quantity | tt | ss | ff | run | source |
|---|---|---|---|---|---|
| output range inside the window | 1.50 to 4.92 GHz | 0.96 to 3.83 GHz | 2.27 to 6.02 GHz | osc bench, sign-off run | schematic |
| smallest band overlap | 6.07% | 3.97% | 8.55% | osc bench, sign-off run | schematic |
| lock time from enable, worst of 2.4, 3.0 and 3.6 GHz | 5.04 us | 5.27 us | not met: at least 10.44 us at 2.4 GHz | model bench, sign-off run | model |
| bandwidth after trim, lowest and highest sampled Icp x R | 5.97 to 7.22 MHz | 5.29 to 6.79 MHz | 6.27 to 7.73 MHz | model bench, sign-off run | model |
| peaking after trim | 1.11 dB | 0.95 dB | 1.45 dB | model bench, sign-off run | model |
| deviation error at ±0.5% | 0.16% | 0.07% | 0.22% | model bench, sign-off run | model |
| modulation frequency error | 0.014% | 0.019% | 0.021% | model bench, sign-off run | model |
| fundamental peak reduction, 1 MHz RBW | 13.9 dB | 13.7 dB | 13.9 dB | model bench, sign-off run | model |
| lock from a 100 ps step, last 50 cycles | 15.0 ps, 34.4 ppm | 4.84 ps, 18.3 ppm | 12.4 ps, 32.4 ppm | loop bench, settling run, sign-off run | schematic pump, detector, bias and filter with the fitted oscillator and divider |
| model against the ten-cycle transistor run | 13.3% (settling run 5.1%) | 10.5% (settling run 4.0%) | 11.3% (settling run 7.2%) | loop bench, sign-off run | model and schematic |
| ten cycles on transistors alone | 12 output cycles in every divided cycle, +18.3 fC | 12 in every cycle, +21.3 fC | 12 in every cycle, +20.5 fC | loop bench, sign-off run | schematic |
| logic bench | 25 cases passed, 0 failures | | | logic bench, sign-off run | logic in Icarus |
| unknown outputs after reset | 0 | | | reset bench, sign-off run | logic in Icarus |
| Icp x R over 30 seeded samples, against the corner's nominal | -6.1% to +2.8% | -5.8% to +2.7% | -6.1% to +2.8% | `make pump-mismatch` | schematic |
| loop analysis at those extremes | 5.00 to 7.74 MHz, 1.24 dB | 4.77 to 7.07 MHz, 1.01 dB | 5.27 to 8.20 MHz, 1.63 dB | `make pump-mismatch` | model |
| pump current at 0.20 V and vdd - 0.20 V against mid-window | -2.38% and -0.53% | -3.93% and -1.81% | -1.77% and 0.00% | cp_dc deck | schematic |
| the same at ss, 0.665 V and -40 C | | -1.42% and -0.11% | | cp_dc deck | schematic |
| ring from the start of the band search after power-up | +0.181% | +0.352% | +0.090% | `make startup` | schematic |
| ring behind 1 kOhm and 5 kOhm drivers | +1420.2 ppm for both | | | open-loop runs of the whole loop | schematic |
| detector pulse, dead zone, offset | 48.5 ps, none, +0.19 ps | 67.1 ps, none, +0.25 ps | 36.6 ps, none, +0.04 ps | `benches/pfd.py` (doc/pfd.rst) | schematic |
| 250 MHz ripple on vctrl | 0.015 mV | 0.015 mV | 0.020 mV | cp_tran deck | schematic |
| held band over supply and temperature | the ring moves -25% to +37% at the calibrated band and vctrl | | | `make drift`, five corner cases, run with the oscillator and pump of the first loop | schematic |

The lock transient of the settling run beside the model's from the same start is plotted in doc/plots/loop_lock.png (loop bench at tt in the sign-off run, drawn by `benches/plot_lock.py`, which runs the loop bench's own model deck for the settling run's length; schematic and model).

## Tools

You need the `signoff` command, which judges every row of the specification against the benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

The flow also needs ngspice 45 with the OSDI and d_cosim (Icarus) support, OpenVAF, Icarus Verilog, Yosys, Python 3.11, and the ASAP7 kit under `$PDK_ROOT`. The Python packages (numpy, scipy, control, matplotlib, pytest) are installed into `.venv` from requirements.txt.

## Getting started

Run the model bench and then the closed loop at the typical corner:

```
make model CORNER=tt
make loop CORNER=tt
```

Run the tests:

```
make test
```

Each command builds what it needs (the Python environment, the OpenVAF models and the logic image) first.

## Make targets

| target | what it does |
|---|---|
| `make model CORNER=tt` | the block benches at the corner, the fit of the Verilog-A blocks, and the behavioural loop with the logic through d_cosim: cold starts at 2.4, 3.0 and 3.6 GHz, phase steps at the seeded Icp x R extremes, and one modulation period at ±0.5% |
| `make loop CORNER=tt` | the model bench, then the transistor runs from the model's band, code and vctrl with the reference 100 ps early: the settling run, the ten-cycle run on transistors alone and the cycle-by-cycle comparison with the model |
| `make loop-whole CORNER=tt` | the whole loop on transistors for 1.0 us |
| `make analysis` | the loop analysis over corners and loop gain, which writes doc/loop_analysis.rst |
| `make drift` | each calibrated band held over the supply and temperature ranges, against the control window |
| `make pump-mismatch` | Icp x R of bias and pump over 30 seeded threshold samples a corner, and the loop analysis at the extremes |
| `make startup` | bias and oscillator from power-down through the release of ring_fast, at tt, ss and ff |
| `make test` | the Python tests and the logic testbenches |
| `make osdi`, `make cosim` | the OpenVAF models and the logic image |

`.venv/bin/python benches/logic.py` and `benches/reset.py` run the logic bench and the reset test on their own, and `benches/plot_lock.py RUN --name NAME` draws the lock transient from a loop bench's run folder.

## Sign-off run time

The loop bench runs the model bench's part first and then three transistor runs. An open-loop run of the whole loop aims vctrl so that the ring inside the loop runs within 200 ppm of 3.0 GHz. The ten-cycle run on transistors alone starts from there with the reference 100 ps early and must show 12 output cycles in every divided cycle and a pump charge of the sign of the phase error. The settling run keeps bias, detector, pump and filter on transistors with the oscillator and divider fitted at the corner, and runs 0.3 us from the same step. The ring runs cap the step at 5 ps and the settling run at 6 ps, and a run that stops is repeated at the next shorter cap (4 ps, then 3 ps).

The table gives each bench's CPU time in run sign-off run, which ran `.ci/run` on a clean clone with `signoff run -j 8` on an 8-core machine. The model and loop figures are those that the bench prints for its own simulations, and the osc figures are ngspice's.

| bench | tt | ss | ff | runs at | sum |
|---|---|---|---|---|---|
| osc | 172 | 167 | 139 | every corner | 478 |
| model | 256 | 255 | 352 | every corner | 863 |
| loop, model part | 255 | 261 | 281 | every corner | 797 |
| loop, transistor runs | 1,044 | 1,141 | 1,144 | every corner | 3,329 |
| logic | 43 | | | tt, no corners | 43 |
| reset | 2 | | | tt, no corners | 2 |
| logic fault (bench logic rerun on the patched copy) | about 45 | | | once | 45 |
| total | | | | | 5,557 CPU seconds, 92.6 CPU-minutes |

The loop bench's transistor runs at tt and ss split into the aim (153 and 250 CPU seconds), the ten-cycle run (328 and 289) and the settling run (the rest). At ff they took 179, 398 and 560 seconds in the rerun at commit 009d44c. The logic figures are the wall time of the single-threaded Icarus runs.

The total is over the 90 CPU-minutes that this stage of the sign-off allows, and it is listed as signoff_cpu in signoff/pending. Most of it is the loop bench's transistor runs, each corner of which takes about 18 to 19 CPU-minutes against the 10 or so that the stage leaves for them. The model part runs twice at each corner, once in bench model and again in bench loop, because benches share no results. In the sign-off run the ff ring runs stopped on the time step at 5 and 4 ps and the settling run at 6 ps before they completed at 3 and 4 ps, and the retry messages quoted ngspice's error lines, so the sign-off voided the ff loop figures. The ff runs now start at the caps that completed there, and the ff figures above come from the rerun.

## Whole transistor loop

`make loop-whole CORNER=tt` runs the whole loop on transistors, with the logic in d_cosim, from the preset search's band and code and the aimed vctrl with the reference 100 ps early. A 1.0 us run was started once after the speed-up, at 5 ps steps, but its process was ended with the session that started it before the run finished, and no figure came of it. A 0.3 us run (`benches/loop.py --corner tt --whole --stop 3e-7`, band 11, code 3 from the preset search, 5 ps steps) then locked: the worst edge difference over its last 50 reference cycles was -12.17 ps and the frequency -33.2 ppm, in 2,041 CPU seconds (schematic, every analog block on transistors, the logic in d_cosim). The ten-cycle all-transistor run of the loop bench (12 output cycles in each divided cycle and a correction of the right sign at tt, ss and ff) and the settling run stand for the whole loop in the sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, as hand-written SPICE: bias, pfd, cp, lpf, vco, div23, mmd, outbuf and the analog top ravspread.sp |
| rtl/ | the logic in SystemVerilog, and rtl/cosim/ the wrapper for d_cosim |
| model/ | the loop analysis, the profile solver, the Verilog-A blocks and the model bench |
| benches/ | the ngspice decks and bench scripts |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| tests/ | the Python tests, the logic testbenches, the behavioural loop of the logic bench, the planted fault and their cases |
| doc/ | the design review table, the register map, the detector's figures, the loop analysis, failure notes and plots |
