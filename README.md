# ravspread

ravspread is a spread-spectrum clock generator IP for the general clock of an SoC. It is a charge-pump PLL that makes 2.4 to 3.6 GHz from a 250 MHz reference on ASAP7 low-threshold FinFETs at 0.7 V. It can apply a centre spread of up to ±1% at 31.0 kHz (8064 reference cycles) to lower the peak emissions of the clock.

The spread is made in the feedback path. A third-order MASH modulator, clocked by the divided clock, drives a multi-modulus divider with a ratio that follows a profile stored in a table of 32 entries, the first half of the period, which the logic plays negated for the second half. The profile is the least-squares solution of a finite-difference state-variable model of the loop, so that the filtered output frequency, not the divider ratio, follows the target triangle.

```
               +-----+  up, dn +----+        +-----+   vctrl    +-----+   ring    +--------+
 ref_clk --+-->| pfd |-------->| cp |------->| lpf |-----+----->| vco |----+----->| outbuf |---> clk_out
           |   +-----+         +----+        +-----+     |      +-----+    |      +--------+
           |      ^               ^ iref                 v       ^   ^     |
           |      |           +------+              +-------+    |   |     |
           |      |           | bias |              | track |    |   |     |
           |      |           +------+              +-------+    |   |     |
           |      |                          hi, mid, lo |  band |   | trk |
           |      |                                      v       |   |     |
           |      |                        +----------------------------+  |
           +------|----------------------->| logic: sequencer, regs,    |  |
                  |                        | lock_detect, drift_track,  |  |
                  |                        | spread_profile, mash3      |  |
                  |                        +----------------------------+  |
                  |                           | modulus   ^ fb_clk         |
                  |   fb_clk    +-----+       |           |                |
                  +-------------| mmd |<------+           |                |
                                |     |-------------------+                |
                                |     |<-----------------------------------+
                                +-----+
```

## Getting started

Run the behavioural loop at the typical corner, then the tests:

```
make model CORNER=tt
make test
```

The first command measures the blocks on transistors at the corner, fits the Verilog-A oscillator, pump and filter to them, and runs the model with the logic through d_cosim: cold starts at 2.4, 3.0 and 3.6 GHz, phase steps and one modulation period at ±0.5%. It takes about 3 minutes. The second runs the Python tests and the logic testbenches. Each command builds what it needs first (the Python environment, the OpenVAF models and the logic image). `make help` lists every target.

You need ngspice 45 with OSDI and d_cosim (Icarus and Verilator) support and its shared library libngspice with sharedspice.h, OpenVAF, Icarus Verilog, Verilator, gcc and g++, Yosys, OpenSTA (`sta`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The power bench and the flow read the kit's low-threshold Liberty files of the OpenROAD flow under `$FLOW_HOME/platforms/asap7/lib/NLDM`. The Python packages (numpy, scipy, control, matplotlib, pytest) are installed into `.venv` from requirements.txt. The layout plot needs a Python with the klayout module, named by PYTHON_EXE (default /opt/eda/bin/python).

The sign-off needs the `signoff` command, which judges every row of the specification against the benches. It is not part of this repository or of any package registry. It is installed with the design machines' tools under /opt/signoff (signoff 1.6c, with its manual in /opt/signoff/doc and `signoff help`), and linked as /usr/local/bin/signoff. `signoff run signoff/ravspread.toml` runs every bench at the corners of the specification, and .ci/run runs it on every landing. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Results

Every figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off figures are those of `signoff run signoff/ravspread.toml` on a clean clone of commit 778a6ed with `.ci/run` (named the sign-off run below). Rows that are not met or not built yet are in signoff/pending, which CI prints. That run exited 0 after 33 minutes on 8 cores with SIGNOFF OPEN, 23 of the 25 rows met and 4 of the 5 faults caught, and the datasheet's row tables come from it. Figures of other runs name those runs.

| quantity | tt | ss | ff | run | source |
|---|---|---|---|---|---|
| output range inside the window | 1.50 to 4.92 GHz | 0.96 to 3.83 GHz | 2.27 to 6.02 GHz | osc bench, sign-off run | schematic |
| smallest band overlap | 6.09% | 4.01% | 8.56% | osc bench, sign-off run | schematic |
| divided periods that miscount, moduli 4 to 31 and ten seeded moduli, driven by the ring at band 0 | 0 | 0 | 0 | div bench, sign-off run | schematic |
| lock time from enable, worst of 2.4, 3.0 and 3.6 GHz | 5.05 us | 5.31 us | 5.04 us | model bench, sign-off run | model |
| bandwidth after trim, lowest and highest sampled Icp x R | 5.88 to 6.92 MHz | 5.04 to 5.81 MHz | 6.62 to 7.48 MHz | model bench, sign-off run | model |
| peaking after trim | 1.37 dB | 1.58 dB | 1.61 dB | model bench, sign-off run | model |
| deviation error at ±0.5% | 0.17% | 0.04% | 0.26% | model bench, sign-off run | model |
| modulation frequency error | 0.005% | 0.031% | 0.047% | model bench, sign-off run | model |
| fundamental peak reduction, 1 MHz RBW | 13.9 dB | 13.9 dB | 13.9 dB | model bench, sign-off run | model |
| reference spur at 3.0 GHz, worst of the nominal circuit and ten seeded threshold-offset samples | -71.8 dBc | -73.6 dBc | -68.5 dBc | pump bench, sign-off run | schematic detector, pump and bias, with the ring's gain from the same bench |
| estimated random jitter, 10 kHz to 100 MHz, spread off, N = 12 | | 2.25 ps (0.026 ps of it from the tracking DAC) | | budget bench, sign-off run (doc/noise_budget.rst) | estimate from .noise and the ring's impulse sensitivity on the schematic |
| power at 3.0 GHz with ±0.5% spread | 3.541 mW: ring 2.380, logic 1.021, pump, bias and filter 0.082, output buffer and load 0.042, divider 0.011, window comparators 0.003, detector 0.002 | | | power bench, sign-off run | schematic analog blocks, averaged over three whole reference cycles; the logic's share an estimate from OpenSTA at TT on the flow's netlist after global routing, with parasitics estimated from the global routes and the toggles of an Icarus run with spread on (1,128 of 2,975 counted signals found on that netlist, 770 of them as the registers that drive a renamed net, the rest propagated) |
| the logic's power from the detailed-routed layout with extracted parasitics | 1.249 mW, against 1.275 mW from the global routes of the same run, with the 64-entry table and the activity found by net names alone | | | a development run of the flow with the settings of 6c3e98f, OpenSTA with the power bench's activity | routed logic |
| logic through the stock OpenROAD flow | 0 violations after detailed routing, worst setup slack +0.151 ns (SS Liberty corner), worst hold slack +0.015 ns (FF Liberty corner), with ref_clk at 4 ns, fb_clk at 1.0 ns and a 5% derate | | | flow bench, sign-off run | routed logic with extracted parasitics |
| logic's size | 9,875 cells, 1,341 um2 of standard cells in a core of 2,803 um2 (12,724 cells in 1,737 um2 with the 64-entry table in the CI run of 41d3644) | | | flow bench, sign-off run | routed logic |
| estimated analog area | 23,120 um2, of which C1 alone 16,000 | | | `make area` | estimate from the schematics' fins, capacitors and resistors (doc/datasheet.rst) |
| bring-up at 3.0 GHz with ±0.5% spread | lock 5.03 us after enable, band 11, code 3, spread followed for 12,336 cycles with lock held, deviation 1.0014% peak to peak against 1.0000%, period 32.258 us against 32.256 us | | | `make bringup FOUT=3.0e9 SPREAD=0.5` at 65770a2 | model, with the logic built by Verilator |
| lock from a 100 ps step, last 50 of 100 cycles | 13.7 ps, 40.9 ppm | 11.1 ps, 49.1 ppm | 10.2 ps, 44.4 ppm | loop bench, settling run, sign-off run | schematic pump, detector, bias and filter with the fitted oscillator and divider |
| model against the ten-cycle transistor run | 5.4% (settling run 4.5%) | 2.6% (settling run 2.5%) | 5.6% (settling run 6.7%) | loop bench, sign-off run | model and schematic |
| ten cycles on transistors alone | 12 output cycles in every divided cycle, +17.4 fC | 12 in every cycle, +16.6 fC | 12 in every cycle, +20.7 fC | loop bench, sign-off run | schematic |
| logic bench | 26 cases passed, 0 failures | | | logic bench, sign-off run | logic in Icarus |
| unknown outputs after reset | 0 | | | reset bench, sign-off run | logic in Icarus |
| Icp x R over 30 seeded samples, against the corner's nominal | -6.1% to +2.8% | -5.8% to +2.7% | -6.1% to +2.8% | `make pump-mismatch` | schematic |
| loop analysis at those extremes | 5.03 to 7.33 MHz, 1.44 dB | 4.62 to 6.44 MHz, 1.88 dB | 5.39 to 8.17 MHz, 1.81 dB | `make pump-mismatch` | model |
| pump current at 0.20 V and vdd - 0.20 V against mid-window | -2.38% and -0.53% | -3.93% and -1.81% | -1.77% and 0.00% | cp_dc deck | schematic |
| the same at ss, 0.665 V and -40 C | | -1.42% and -0.11% | | cp_dc deck | schematic |
| ring from the start of the band search after power-up | +0.181% | +0.352% | +0.090% | `make startup` | schematic |
| ring behind 1 kOhm and 5 kOhm drivers | +1420.2 ppm for both | | | open-loop runs of the whole loop | schematic |
| detector pulse, dead zone, offset | 48.5 ps, none, +0.19 ps | 67.1 ps, none, +0.25 ps | 36.6 ps, none, +0.04 ps | `benches/pfd.py` (doc/pfd.rst) | schematic |
| detector pulse beyond the pump's switching (codes 0 and 7), and its 250 MHz ripple against the 0.25 mV allocation | 34.1 ps, 0.028 mV | 35.3 ps, 0.016 mV | 22.8 ps, 0.034 mV | `benches/pfd.py --switching`, pump bench (doc/pfd_reset_pulse.rst) | schematic |
| 250 MHz ripple on vctrl, worst of the window's bottom, middle and top | 0.010 mV | 0.010 mV | 0.013 mV | cp_tran deck (`python -m benches.ngrun benches/cp_tran.sp --corner X --kit INVx2_ASAP7_75t_L`), C2 = 2.4 pF | schematic |
| held band over supply and temperature | the ring moves -25% to +37% at the calibrated band and vctrl | | | `make drift`, five corner cases, run with the oscillator and pump of the first loop | schematic |
| ring supply pushing at 3.0 GHz on a held band | +4.36 GHz/V | +4.80 GHz/V | +3.55 GHz/V | `make drift`, pushing table (doc/supply_drift.rst) | schematic |
| drift that a band held at 3.0 GHz with ±1% spread tolerates, from its calibration point | -21.9 mV of supply, +39 C | +26.3 mV, -70 C | -35.7 mV, +40 C | `make drift`, pushing table | schematic |
| tracking code's reach at mid-window, codes 0 and 255 against 128, on the band held at 3.0 GHz | x0.701, x1.116 | x0.740, x1.095 | x0.680, x1.122 | drift bench, `signoff sim signoff/ravspread.toml drift --corner X` (doc/drift_range.rst) | schematic |
| drift_range: smallest room for ±1% spread at the code ends, every band calibrated at each extreme and moved to every other | -18.72% | -18.11% | -16.35% | drift bench, as above | schematic |
| largest code step, and the comparators' rising thresholds (hi, mid, lo) | 0.503%, 0.425, 0.354, 0.284 V | 0.467%, 0.403, 0.336, 0.268 V | 0.517%, 0.447, 0.372, 0.296 V | drift bench, as above | schematic |
| Kvco with the code tracked, against calibration, and the loop analysis at the rising gain and the seeded Icp x R extremes | x0.737 to x1.921; 10.18 to 10.58 MHz, up to 2.58 dB | x0.740 to x1.839; up to 9.03 MHz, 3.31 to 3.51 dB | x0.728 to x1.832; 10.99 to 11.52 MHz, up to 1.57 dB | drift bench, as above | schematic, and the loop analysis model |
| code steps over codes 116 to 139, 20 seeded threshold samples | | 0.184 to 0.494%, no reversal | 0.193 to 0.513%, no reversal | `make trk-mismatch` (doc/tracking_records.rst) | schematic |
| ring supply sensitivity at a held band, code 128, band 11, vctrl 0.35 V | +147 %/V static, 18.6 %/V at 1 MHz, 18.4 %/V at 10 MHz | | | `make pushing` (doc/tracking_records.rst) | schematic |
| drift_hold: losses of lock on the crossed 400 us ramps with ±1% spread and a 20 mV droop | 18 in all: 10 on the ss ramp and 8 on the tt warming ramp, none on the ff and tt cooling ramps or in their droops, and none in short_interval (a warming of 22.6 C in 20 us at tt with TRACK_INTERVAL written as 16) | | | tracking bench, sign-off run | model, with the drift bench's figures of each corner |
| crossings: ss at -40 C, ff at 125 C and 0.665 V, the passives at 0.8 at ss and 1.2 at ff | | every row met; the detector's pulse is 67.1 and 36.6 ps at the passives crossings, and still outlasts the pump's switching and meets the ripple allocation there (doc/pfd_reset_pulse.rst) | | `make crossings` (doc/crossings.rst) | schematic, the loop analysis model |
| every bench at its worst corner with the wire load doubled to 0.30 fF | | every row met; the settling run's phase error moved most (10.9 to 8.5 ps at tt), and range_low's margin at ff grew from 83 to 84 MHz | | `make wireload` (doc/wire_load.rst) | schematic, and the model fitted at that load |

The profile table now holds the first half of the period, 32 entries that the logic plays negated for the second half, and the solver fits those 32 entries directly. The model rows stayed met at every corner (sign-off run). The logic fell from 12,724 to 9,875 cells and from 1,737 to 1,341 um2 of standard cells (flow bench, CI runs of 41d3644 and 778a6ed), and spread_profile from 7,470 to 4,470 cells in the flow's synthesis step with the hierarchy kept (7,470 at 860f413 and 4,470 at ac4fd28). The flow bench fell from 2,571 to 1,815 CPU seconds, and the power bench's flow to global routing from 448 CPU seconds (`signoff sim` of the power bench at 860f413 on the 8-core machine) to 316 (sign-off run).

The power bench also changed how it finds the counted toggles on the flow's netlist. The flow renames most register outputs, so a counted signal that names no net is now taken from the register that holds it, and 1,128 of the 2,975 counted signals reach the netlist against 358 by net names alone. With net names alone the half table had raised the logic's estimate from 1.339 to 1.425 mW, because OpenSTA propagated a high activity into the slope multiplier behind the profile's difference register. With the registers annotated, OpenSTA gave 1.021 mW with the half table and 1.409 mW with the 64-entry table, on the power bench's saved runs at tt of a5011f3 and 860f413 (`sta` with benches/power.tcl of 564afa8). The sign-off run's power is 3.541 mW at 3.0 GHz.

The tracking DAC and the track block changed the ring's bias reference and put the comparators on vctrl and on the reference clock. Each bench of the sign-off was run again at tt on the circuits of this commit before it landed (`signoff sim signoff/ravspread.toml BENCH --corner tt`, the budget bench at ss). Every row met before stayed met. The osc bench gave 1.4965 to 4.9214 GHz and a smallest overlap of 6.085%, the div bench 0 miscounts, the model bench a lock time of 5.05 us, 5.88 to 6.92 MHz and 1.37 dB, the budget bench 2.247 ps at ss (0.026 ps of it from the DAC), and the loop bench 13.47 ps and 40.2 ppm over the settling run's last cycles, with the model within 6.7% of the ten-cycle run. The reference spur rose from -81.2 to -71.8 dBc, because the comparators move 0.18 fC on and off vctrl within each reference cycle even with their 100 kOhm input filter, and the power at 3.0 GHz rose from 3.681 to 3.861 mW (ring 2.381 mW, with a larger reference diode, logic 1.339 mW, comparators 0.003 mW). The settling run's reference now drives a copy of the comparators' clock load on the divided clock's side too, so that both edges see the same delay (doc/failures/loop-settling-reference-load.rst).

The loop filter's C2 is 2.4 pF. It was 1.6 pF until the 2.4 GHz cold start at ff missed the lock criterion: the modulator's noise through the widest loop kept the 32-cycle frequency at 100 to 120 ppm (doc/failures/model-lock-mash-ppm.rst). With 2.4 pF the ff cold start to 2.4 GHz still peaked at 90.6 ppm after lock (model, with the oscillator fit of that time, which chose code 3 where the present fit chooses 2), so little of the criterion's 100 ppm was left there. The larger C2 deepened the settling run's undershoot, so the settling run now lasts 0.4 us (doc/failures/loop-settling-length.rst). The ripple row above was rerun with the new C2 (it was 0.015, 0.015 and 0.020 mV with 1.6 pF).

The model bench fits the gain of each operating band over the gain taps' span, because a fit over the whole window read the ring's gain at the lock points 13 to 17% low and chose pump codes one or two steps high (doc/failures/model-osc-gain-interpolation.rst). With that fit the model agreed with the ten-cycle transistor runs within 10.5 to 12.5%. The fit now reads the gain within -6.2% to +6.7% of the ring's.

The pump bench runs the divided clock at zero offset and removes the drift, so its spur bounds the locked spur from above. Runs at the offset that nulls the net charge read the ripple more than 20 dB lower (tt, nominal and seed 2).

The lock transient of the settling run beside the model's from the same start is plotted in doc/plots/loop_lock.png (loop bench at tt in the CI run of 65770a2, drawn by `benches/plot_lock.py`, which runs the loop bench's own model deck for the settling run's length; schematic and model). The model's cold start, spread and phase steps at tt are in doc/plots/model_lock.png, model_spread.png and model_steps.png (`model/bench.py --corner tt --plots` at commit 65770a2, model), and the tuning curves of every band at tt in doc/plots/vco_tuning_tt.png (osc bench at commit 1a6f8ff, schematic).

## Calibration

After CONTROL.enable is set, the logic powers the bias and the ring with the ring's bias filter bypassed for 80 reference cycles, finds the band by a counting binary search with a sixth step to the nearer neighbour, measures the gain between two filter taps, sets the 3-bit pump code from it, closes the loop and waits for lock. Lock is read from the running difference of divided and reference edge counts, so it works at fractional N and with spread on. A calibration that cannot succeed ends with cal_fail set, the pump off and lock low, and a register bit lets a loss of lock start a new calibration. The registers, the sequence and its cycle counts are in doc/register_map.rst.

## Drift tracking

After calibration the band is held, and the ring's frequency at a held band follows supply and temperature by -25% to +37% over their ranges, far more than the control window absorbs. A background tracker in the logic therefore moves an 8-bit tracking code, which sets the ring-bias reference current ahead of its 1 MOhm and 6 pF filter, so that vctrl stays near mid-window while the loop is locked. The track block (circuits/track.sp) compares vctrl with 0.40, 0.50 and 0.60 of vdd once a reference cycle. A tap held for an interval (TRACK_INTERVAL, 512 reference cycles by default and never fewer) trips the tracker, which then steps the code each interval while vctrl stays outside the dead band, and stops on the majority of the middle comparator, taken over one spread period while spread runs. Calibration always runs at code 128, tracking is frozen when lock falls, and STATUS.track_end flags a code end reached with vctrl still outside the dead band for a whole interval, where TRACK[1] can start a new calibration. The registers are in doc/register_map.rst, and the DAC and the comparators in doc/tracking_dac.rst.

The tracker holds lock only as far as the code reaches, and the present DAC reaches x0.68 to x0.74 of the middle code's frequency at code 0 but only x1.10 to x1.12 at code 255 (drift bench, tt, ss and ff, schematic), against the x1.32 to x1.37 that a part needs when it is calibrated cold at high supply and warms to 125 C at low supply. The fixed head of the ring runs in triode at code 128, so more reference current gives it little more current (doc/failures/tracking-dac-head-range.rst). The rows drift_range and drift_hold are therefore open, with their figures below and in signoff/pending. The control path's current does not follow the code either, so Kvco changes by x0.73 to x1.92 once the code is tracked, and the loop analysis at the high end misses the bandwidth and peaking rows (doc/drift_range.rst).

The planted fault tests/faults/track_wrong_way.patch makes the tracker step the wrong way, and the sign-off reruns the tracking bench on a patched copy and expects drift_hold to fail. While drift_hold already misses on the product, that verdict alone shows nothing about the fault. The patched copy's run in the sign-off run (the tracking bench on a copy with the patch applied, model) passed 1 of 9 cases against 7 of 9 for the product, and lost lock on every ramp, in near_tap and in short_interval, with drift_losses 23 against the product's 18. The sign-off cannot count the fault as caught while the row fails without it, so it is listed as ravspread:faults:track_wrong_way in signoff/pending until drift_hold is met.

## Make targets

| target | what it does |
|---|---|
| `make help` | lists the targets, one line each; plain `make` builds the OpenVAF models and the logic image |
| `make model CORNER=tt` | the block benches at the corner, the fit of the Verilog-A blocks, and the behavioural loop with the logic through d_cosim: cold starts at 2.4, 3.0 and 3.6 GHz, phase steps at the seeded Icp x R extremes, and one modulation period at ±0.5% |
| `make loop CORNER=tt` | the model bench's block benches and fit, then the transistor runs from the fitted band, code and vctrl at 3.0 GHz with the reference 100 ps early: the settling run, the ten-cycle run on transistors alone and the cycle-by-cycle comparison with the model; the model's cold starts, phase steps and spread are left to `make model` |
| `make loop-whole CORNER=tt` | the whole loop on transistors for 1.0 us |
| `make analysis` | the loop analysis over corners and loop gain, which writes doc/loop_analysis.rst |
| `make drift` | each calibrated band held over the supply and temperature ranges, against the control window, and the ring's supply pushing at 3.0 GHz with the drift that a held band tolerates (doc/supply_drift.rst) |
| `make drift-range CORNER=tt` | the drift bench of row drift_range: bands calibrated at each extreme of supply and temperature and at the corner's own point, moved to every other extreme, with the code ends' reach, the steps, the comparators' thresholds, the gain change and the loop analysis at those gains (doc/drift_range.rst) |
| `make tracking` | the tracking bench of row drift_hold: the logic in Icarus closed around the loop model with each corner's drift data from tests/cases, through crossed ramps, a droop, code ends and spread near a tap |
| `make trk-mismatch` | the tracking code's steps over codes 116 to 139 under 20 seeded threshold samples at ss and ff (doc/tracking_records.rst) |
| `make pushing` | the ring's supply pushing at a held band at DC, 1 MHz and 10 MHz (doc/tracking_records.rst) |
| `make budget` | the noise budget at ss, an estimate from .noise and the ring's impulse sensitivity, which redraws doc/plots/phase_noise_budget.png (doc/noise_budget.rst) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, which writes doc/crossings.rst |
| `make wireload` | every bench at its worst corner with the wire load doubled to 0.30 fF, against the figures of a sign-off run in build/signoff (doc/wire_load.rst) |
| `make pump-mismatch` | Icp x R of bias and pump over 30 seeded threshold samples a corner, and the loop analysis at the extremes |
| `make startup` | bias and oscillator from power-down through the release of ring_fast, at tt, ss and ff |
| `make bringup FOUT=3.0e9 SPREAD=0.5` | the C bring-up driver: it checks FOUT (in Hz, 2.4e9 to 3.6e9) and SPREAD (0 to 1%), the blocks are fitted at CORNER (kept in build/bringup/CORNER/fit.json), the profile is solved for that ratio and spread, and the driver programs the Verilator-built logic inside the model run through libngspice and polls STATUS until lock, then follows the spread for one and a half modulation periods and prints the measured deviation and period against the programmed ones |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, with the routed layout's violations and its worst setup and hold slack at the slow and fast corners |
| `make layout-plot RUN='flow run of 1a2b3c4'` | doc/plots/logic_layout.png from the routed layout in build/flow (or `FLOW_RUN=` another flow run folder), titled with RUN, with rulers and a scale bar in um. It runs `$(PYTHON_EXE)`, a Python with the klayout module (default /opt/eda/bin/python), and stops with an error that names PYTHON_EXE when that Python cannot import klayout |
| `make area` | the analog area estimate from the schematics' fins, capacitors and resistors, which writes doc/datasheet_area.rst |
| `make datasheet RUN='sign-off run of 1a2b3c4'` | the datasheet's row tables from build/signoff/ravspread/report.json and its open items from signoff/pending |
| `make test` | the Python tests and the logic testbenches |
| `make osdi`, `make cosim` | the OpenVAF models and the logic image |

`.venv/bin/python benches/logic.py` and `benches/reset.py` run the logic bench and the reset test on their own, and `benches/plot_lock.py RUN --commit COMMIT` draws the lock transient from a loop bench's run folder, titled with the bench, corner and commit.

## Sign-off run time

The loop bench runs the model bench's block benches and fit, and then three transistor runs; the model's cold starts, phase steps, spread and the divider's count at the ring's top are the model bench's and are not run again. An open-loop run of the whole loop aims vctrl so that the ring inside the loop runs within 200 ppm of 3.0 GHz. The ten-cycle run on transistors alone starts from there with the reference 100 ps early and must show 12 output cycles in every divided cycle and a pump charge of the sign of the phase error. The settling run keeps bias, detector, pump and filter on transistors with the oscillator and divider fitted at the corner, and runs 0.4 us from the same step. The ring runs cap the step at 5 ps (3 ps at ff) and the settling run at 7 ps (5 ps at ff). Each KLU run starts from its own operating point, found first with the default solver (or with KLU where that fails) and given as nodesets, so that its first Newton solve starts at the solution and needs no gmin stepping (doc/failures/loop-klu-operating-point.rst). A run that still stops is repeated once without KLU and then at the next shorter cap, and the bench prints each repeat as REPEATED RUN.

The div bench runs every modulus from 4 to 31 and ten seeded moduli back to back in one transient, 610 ring periods in all, with its step capped at 5 ps (6 ps at ss at the corner's own values, 3 ps at ff). About 92% of its time goes to the 435 transistors at about four Newton iterations a time point, and longer caps stop trap on the divider's edges, so it stays near 3.3 CPU-minutes a corner against the plan's 2 (doc/failures/div-bench-cost.rst).

The table gives each bench's CPU time in the last whole CI run, `.ci/run` on a clean clone of commit 778a6ed with an empty HOME and CI=true on the 8-core machine, so that `signoff run` ran with `-j 8`. The model, loop, pump, budget, power, div, drift and flow figures are those that each bench prints for its own simulations and tools, the osc figures are ngspice's, and the logic and tracking figures Icarus's. A fault reruns its row's bench on a patched copy, and its figure is read from that rerun's log in the same way.

| bench | tt | ss | ff | runs at | sum | plan's budget |
|---|---|---|---|---|---|---|
| osc | 101 | 93 | 87 | every corner | 281 | 300 |
| div | 192 | 205 | 240 | every corner | 636 | 360 |
| model | 145 | 143 | 159 | every corner | 448 | 480 |
| loop, block benches, fit and transistor runs | 679 | 660 | 896 | every corner | 2,235 | 1,800 |
| pump | 75 | 74 | 82 | every corner | 231 | 420, with budget |
| budget | | 154 | | ss | 154 | |
| power, with the flow to global routing | 501 | | | tt | 501 | 480 |
| drift | 575 | 492 | 773 | every corner | 1,840 | 900 |
| logic | 92 | | | tt, no corners | 92 | 480, with reset and tracking |
| reset | 1 | | | tt, no corners | 1 | |
| tracking | 466 | | | tt, no corners | 466 | |
| flow | 1,815 | | | tt, no corners | 1,815 | 2,040 |
| logic fault (logic bench, sixth_step_farther) | 99 | | | once | 99 | 1,380, the four faults of logic and circuits |
| pump trim fault (model bench, pump_trim_reversed) | 157 | 140 | 217 | every corner | 514 | |
| band bits fault (osc bench, band_bits_crossed) | 106 | 118 | 99 | every corner | 323 | |
| tracker fault (tracking bench, track_wrong_way) | 525 | | | once | 525 | |
| layout fault (flow bench, modulus_ref_period) | 169 | | | once | 169 | 480 |
| total | | | | | 10,329 CPU seconds, 172.1 CPU-minutes (the sum of the unrounded figures) | 9,120, 152 CPU-minutes |

The whole CI run took 33 minutes of wall time on 8 cores, with 171 CPU-minutes of user time and 5 of system time in all, tests and builds included. The CI runs of 65770a2 and 35dd226, whose code differs from 778a6ed only in the power bench's annotation, two plot titles and one task of the logic bench, gave 174.7 and 181.6 CPU-minutes for the same benches and faults, so the figures move by a few percent from run to run. Against the CI run of 41d3644 (226.0 CPU-minutes) the half table took the flow from 2,571 to 1,815 CPU seconds, the layout fault that stops after clock tree synthesis replaced the router fault's 2,170 with 169, and the loop bench no longer repeats a run. The total is still over the 160 CPU-minutes that the whole sign-off may take, so signoff_cpu stays in signoff/pending. Without the drift bench, whose share belongs to the new ring, it would be 141.5 CPU-minutes. The loop bench stays over its budget of 600 CPU seconds a corner, because its 0.4 us settling run alone takes 360 to 530 CPU seconds at its step cap, and longer caps stopped on the time step. The div bench stays over its budget of 120 a corner, as above. The tracking bench and the tracker's fault were about 80 and 100 CPU seconds longer than in the CI run of 41d3644, because they now run the short_interval case.

## Release

No release run was made for 778a6ed. Its CI run ended SIGNOFF OPEN with 23 of the 25 rows met, the rows drift_range and drift_hold failed on their figures, and 4 of the 5 faults caught (track_wrong_way cannot be counted while drift_hold fails without it), so `signoff run signoff/ravspread.toml --release`, in which nothing may be open, cannot pass. Only SIGNOFF PASS is signed off, so no release is cut.

## Logic through the OpenROAD flow

`make flow` (flow/run.py) runs the kit's stock OpenROAD flow on the logic for asap7 on the low-threshold cells, synthesised at the slow corner and repaired at the slow and fast corners (CORNERS = slow fast), with ref_clk at 4 ns and fb_clk at 1.0 ns, the rate that the divided clock reaches during the gain counts. The flow's settings are in flow/config.mk and its constraints in flow/ravspread.sdc. The script first takes the flow through clock tree synthesis and times the placed design with OpenSTA at the slow and fast corners, with the clock periods that the script holds itself, a 5% derate and wire parasitics estimated from the placement. If setup or hold slack misses there by more than 0.1 ns, the flow stops after clock tree synthesis, says so in its log, and prints only that failing slack. If global routing leaves overflow, which the stock flow does not take on to detailed routing, the script stops there and prints route_violations as the overflow count. Otherwise it goes on through detailed routing and fill, extracts the routed layout with OpenROAD's RCX, and times it one corner at a time, with that corner's Liberty, the script's own clock periods and a 5% derate. It prints the violations left by the detailed router and the worst setup and hold slack over both corners, which the flow bench's rows judge. Note that the logic's timing is signed off at the flow's Liberty corners, SS at 0.63 V and 100 C and FF at 0.77 V and 0 C, and not at the specification's corners.

In the flow bench's run of 6413641 (the 64-entry table) the placed design read +0.1064 ns of setup slack and +0.0156 ns of hold slack, against +0.1040 and +0.0151 ns on the routed layout, so routing moved the worst slack by under 3 ps, far inside the 0.1 ns margin.

The planted layout fault tests/faults/modulus_ref_period.patch writes the modulus output delay with the reference period in place of the divided one, as if the line had been copied from the controls below it, which leaves 2 ns of the 1 ns divided period outside the logic. On a patched copy of 822e922 the flow bench stopped after clock tree synthesis and printed setup_slack_ns = -1.2526 in 186 CPU seconds, and flow_setup fails on it. It replaces a fault that capped the detailed router's passes and cost a whole flow (2,170 CPU seconds). The routing-layer and density slips tried first left no overflow in global routing, because global routing uses 11 to 33% of the capacity on this logic (doc/failures/flow-layout-fault.rst).

`make layout-plot RUN='flow run of 1a2b3c4'` draws doc/plots/logic_layout.png from the routed layout of a flow run.

## Bring-up driver

`make bringup FOUT=3.0e9 SPREAD=0.5` builds bringup/bringup.c with gcc, checks FOUT and SPREAD before anything else is built or written, builds the logic with Verilator (ngspice's vlnggen), fits the model's blocks at CORNER, solves the profile table for the ratio and spread, and runs the driver. The driver loads the model deck through libngspice and drives the register bus through external sources of the simulation, so that its accesses fall on the reference clock's edges of the model run. It writes RATIO_INT, RATIO_FRAC and the 32 table entries, sets CONTROL.enable, polls STATUS until lock or cal_fail, reads RESULT, then sets spread_en and keeps polling for 12,288 reference cycles, one and a half modulation periods and the 0.5 us averaging window, with the output phase kept every nanosecond in phase.txt of the run folder. bringup/run.py reads the peak-to-peak deviation and the modulation period from that record, with the output frequency averaged over 0.5 us as the model bench reads it, and prints them against the programmed values. A FOUT outside 2.4 to 3.6 GHz, a FOUT below 1 MHz (taken as typed in GHz, for example 3.0 where 3.0e9 is meant), a SPREAD outside 0 to 1%, a number it cannot read, or a missing or garbled table ends it with an error and exit status 2 before ngspice is loaded.

At tt (`make bringup FOUT=3.0e9 SPREAD=0.5` at commit 65770a2, model) the lock line rose 5.034 us after enable, the poll saw lock at 5.390 us, and RESULT read band 11 and pump code 3. Spread started at 5.40 us, and the driver followed it for 12,336 reference cycles with lock held and loss_seen clear. The measured peak-to-peak deviation was 1.0014% against the programmed 1.0000% (+0.14%), and the modulation period 32.258 us (31.000 kHz) against 32.256 us (31.002 kHz), an error of +0.008%. The driver's run took 77.6 CPU seconds for 54.75 us of simulated time, and the fit 47.0 CPU seconds. The same command had locked at ss and ff with the 64-entry table and the shorter polling; those corners were not run again. tests/test_bringup.py runs the driver on the model over the whole period with fitted values typed from a tt run, reads synthetic phase records of known deviation and period, and checks every refused input.

## Whole transistor loop

`make loop-whole CORNER=tt` runs the whole loop on transistors, with the logic in d_cosim, from the preset search's band and code and the aimed vctrl with the reference 100 ps early. With the present filter (C2 = 2.4 pF) it ran for 1.0 us at commit 4ee3158, whose circuits and whole-run code are those of d3b36ce, as `.venv/bin/python benches/loop.py --corner tt --whole` on one core beside the sign-off runs, with band 11, code 3 and 5 ps steps: the loop locked, with a worst edge difference of +3.05 ps and a frequency of -1.93 ppm over its last 50 reference cycles (schematic, every analog block on transistors, the logic in d_cosim). The transistor run took 7,641 CPU seconds and the whole command 8,406 CPU seconds and 2 hours 22 minutes of wall time. Before the C2 change it ran once for 1.0 us at commit 3160ea2, on one core beside other runs, with C2 = 1.6 pF, band 11, code 3 and 5 ps steps: the loop locked, with a worst edge difference of +3.04 ps (feedback minus reference) and a frequency of -2.54 ppm over its last 50 reference cycles (schematic, every analog block on transistors, the logic in d_cosim). The transistor run took 7,609 CPU seconds and the whole command 8,252 CPU seconds and 2 hours 20 minutes of wall time. An earlier 0.3 us run (`benches/loop.py --corner tt --whole --stop 3e-7`) had read -12.17 ps and -33.2 ppm in 2,041 CPU seconds. The ten-cycle all-transistor run of the loop bench and the settling run stand for the whole loop in the sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, as hand-written SPICE: bias, pfd, cp, lpf, vco, div23, mmd, outbuf, track and the analog top ravspread.sp |
| rtl/ | the logic in SystemVerilog, and rtl/cosim/ the wrapper for d_cosim |
| model/ | the loop analysis, the profile solver, the Verilog-A blocks and the model bench |
| benches/ | the ngspice decks and bench scripts |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| tests/ | the Python tests, the logic testbenches, the behavioural loop of the logic and tracking benches, the planted faults, and the cases with each corner's drift data |
| bringup/ | the C bring-up driver, its register header and the Python step that fits, solves the profile and runs it |
| flow/ | the flow script, its settings, constraints, extraction and timing scripts, and the layout plot |
| doc/ | the datasheet and its generators, the design review table, the register map, the detector's figures, the loop analysis, failure notes and plots |
