Design review findings
======================

The plan was reviewed before design began, and each finding below was fixed in
the plan. This table records how the design covers each one. A finding whose
covering run has not been made says so.

Figures name their run and say whether they come from the model (the loop
analysis or the behavioural loop) or from the schematic (transistors).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff with Icp x R 10% low and the trim 12% low, the damping fell to
       0.68 and the peaking rose to 2.6 dB, over the 2.5 dB row.
     - serious
     - R = 8.5 kOhm, C1 = 32 pF, C2 = 2.4 pF (1.6 pF until the lock
       criterion at 2.4 GHz needed more filtering of the modulator's noise),
       Icp = (4 + code) x 3.44 uA.
     - Analysis run ``python -m model.corners`` (model): over tt, ss and ff,
       2.4 to 3.6 GHz and loop gain -25% to +33%, bandwidth 4.53 to
       8.46 MHz, peaking at most 2.27 dB, phase margin at least 45.6 degrees
       (see the loop analysis page). Model bench (model fitted to each
       corner's block benches, phase steps at the lowest and highest of ten
       seeded Icp x R samples at 2.4, 3.0 and 3.6 GHz, sign-off run of
       56769d8): bandwidth 5.07 to 7.40 MHz and peaking at most 1.68 dB over
       tt, ss and ff. Crossings (``make crossings``, loop analysis
       at the lowest and highest of ten seeded Icp x R samples with the rest
       of the gain stack, model): with R and C x 0.8 at ss, bandwidth 4.87 to
       7.06 MHz and peaking 1.92 dB; with R and C x 1.2 at ff, 5.17 to
       6.98 MHz and 2.17 dB (see the crossings page).
   * - 2
     - At ff band 31 stayed above 2.35 GHz, and at ss band 0 fell below
       3.65 GHz, when the ring current followed 1/R.
     - serious
     - Bank widened, and the ring current comes from a transistor reference,
       not from a resistor.
     - osc bench (schematic, sign-off run of 56769d8): tt 1.50 to 4.92 GHz,
       ss 0.96 to 3.83 GHz, ff 2.27 to 6.02 GHz, smallest band overlap
       6.07%, 3.97% and 8.55%.
       Crossings (``make crossings``, osc bench, schematic): ss at -40 C
       1.19 to 4.49 GHz, ff at 125 C and 0.665 V 1.76 to 4.69 GHz, ss with
       R and C x 0.8 1.24 to 3.83 GHz, ff with R and C x 1.2 1.80 to
       6.04 GHz, smallest overlap 4.55%.
   * - 3
     - A five-step binary search can stop a whole band step from the target,
       and band 0 was never counted.
     - serious
     - A sixth step counts the neighbouring band and keeps the nearer.
     - Logic bench (Icarus, the logic closed around a behavioural loop with
       the ss, tt and ff oscillators typed from an osc bench run): the
       sixth_step case picks targets at 20% and 80% between two bands and
       passes, band_0 and band_31 pass, and cold starts at 2.4, 3.0 and
       3.6 GHz with the ss and ff oscillators lock on the nearest band. The
       planted fault that keeps the farther band is caught (28 failures).
       The model bench's cold starts choose the band that its own fit
       predicts at tt and ff.
   * - 4
     - The ring's bias reference noise alone gave 8 to 29 ps rms at ss.
     - serious
     - The ring bias is filtered (1 MOhm and 6 pF, 26.5 kHz at tt) with a
       bypass driven by ring_fast.
     - Budget bench at ss (``make budget``, estimate from .noise and the
       ring's measured sensitivities on the schematic), with the ring's
       filtered bias among its sources: the filtered bias gives 0.91 ps
       against its 1.3 ps allocation, and every source together 2.25 ps
       against the 5 ps row (see the noise budget page). The bias settles
       within 1 mV 111 ns after enable with the bypass on (vco_settle, tt,
       schematic).
   * - 5
     - With fractional N a window count of 32 reads 31 to 33, so an
       exact-count lock detector waited too long or never locked.
     - serious
     - Running count difference at contiguous window boundaries.
     - Logic bench: lock at N = 9.6 and 14.4 with +-1% spread holds, a
       0.5% and a 0.1% offset are flagged 1.50 and 4.83 us after they
       start, one edge of slip keeps lock and two drop it. Model bench:
       the lock flag rises about 5.0 us after enable at every corner.
   * - 6
     - 6 mV of reference ripple on vctrl gave -31.6 dBc at 2.2 GHz/V.
     - moderate
     - Ripple allocation 0.25 mV.
     - Pump bench (schematic detector, pump and bias with the ring's gain
       measured in the same bench, nominal and ten seeded threshold-offset
       samples, sign-off run of 56769d8): worst reference spur -81.2 dBc at
       tt, -86.3 dBc at ss and -78.2 dBc at ff against the -35 dBc row, with
       34 uV of 250 MHz ripple at most. Pump transient cp_tran (schematic): ripple at most 0.013 mV
       over tt, ss and ff.
   * - 7
     - CI time was underestimated, and edges can force more than 50 steps a
       cycle.
     - moderate
     - Time one typical run first and decide the split runs from it.
     - The whole transistor loop needs a step of 3 ps or less and runs far
       beyond 30 minutes, so the loop bench uses the split runs. The times
       are in the README.
   * - 8
     - The gain taps settled for only 64 ns through R from a 2 kOhm source.
     - minor
     - Force switches on vctrl and on C1's top plate, a tap source under
       0.5 kOhm, and 32 cycles to settle.
     - lpf_force (schematic): tap source 192 to 365 Ohm, error left at
       128 ns at most 0.014% over tt, ss and ff.
   * - 9
     - The fb domain was timed at 1.4 ns while band 31 reaches 730 MHz at
       N_cal = 8.
     - minor
     - The fb domain is timed at 1.0 ns.
     - Flow bench (flow/run.py, the stock OpenROAD flow, the routed logic
       timed with extracted parasitics at the flow's SS and FF Liberty
       corners with a 5% derate, sign-off run of 6c3e98f): no
       violation left after detailed routing, worst setup slack +0.133 ns
       at the slow corner with fb_clk at 1.0 ns and worst hold slack
       +0.016 ns at the fast corner.

Second review
-------------

These cases came from a second reading of the plan and were not simulated
when they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After calibration at 0.665 V and 125 C a rise of supply or a cooling
       die can push vctrl out of its window while the band is held.
     - serious
     - Track the band while locked (step it when vctrl nears a window
       edge), or compensate the ring bias. Neither is built.
     - Still open. drift bench (schematic, ss and ff at 2.4 and 3.6 GHz,
       tt at 3.0 GHz, each band held over 0.665 to 0.735 V and -40 to
       125 C): the ring moves -25% to +37% at the held band and preset
       vctrl, against about +-1.3% of window left after band error, count
       and spread. Listed in the pending list.
   * - 2
     - Analog start-up is never simulated, and a bypass released early makes
       the band search read a slow ring.
     - serious
     - ring_fast is held for RING_HOLD reference cycles (80 by default) by
       the sequencer, and the ring's power-down pull-up is split in two
       with its middle on the unfiltered side, so its off-state leakage no
       longer reaches the filtered bias.
     - startup bench (schematic, ``make startup``): from the start of the
       band search on, the ring stays within +0.181% (tt), +0.352% (ss)
       and +0.090% (ff) of its settled frequency, from zero supply with
       the rebuilt bias and pump, and the filtered bias moves 1.10 mV at ss
       once the bypass opens (13.6 mV before). The logic bench's ring_hold
       case holds ring_fast for 80 and 300 cycles.
   * - 3
     - Threshold mismatch in the pump mirrors is missing from the loop gain,
       so the bandwidth can fall below 4 MHz unseen.
     - serious
     - Every mirror unit of bias and pump is a three-high stack over a
       degeneration resistor, and the mirror input, replica and amplifier
       pair are built of many units so their offsets average.
     - pump_mismatch bench (schematic, 30 seeded samples at each of tt, ss
       and ff, ``make pump-mismatch``): the locked Icp x R stays within
       -6.1% and +2.8% of each corner's nominal (-9.8% to +8.9% against
       the 0.7 V ideal). The loop analysis at those extremes with the rest
       of the trim's stack (model, C2 = 2.4 pF) gives 4.62 to 8.17 MHz and
       at most 1.88 dB. The model bench's phase steps run at the lowest and
       highest of ten seeded samples at each corner.

Review of the first closed loop
-------------------------------

These findings came from a review of the first closed loop and from a
reading of the plan that follows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The sign-off cost 155 CPU-minutes for the osc and loop benches alone,
       so with the benches still to come it would pass CI's limit on a
       2-core machine.
     - serious
     - vco_en and the band bits restored inside the oscillator, static
       lines through 1 kOhm and 5 fF, the detector and the reference driver
       of the project's own transistors, a 7 ps cap on the settling run
       (5 ps at ff) and 0.4 us of it, a faster oscillator bench, and a loop
       bench that runs only the block benches and fit before its
       transistor runs.
     - The README's CPU table of the sign-off run of d3b36ce, bench by
       bench: 98.2 CPU-minutes in all (90.9 in that of 4ee3158), of which
       the loop bench 71.8 and the osc bench 9.2 (it was 155 for osc and
       loop alone). The 90 CPU-minute ceiling of this stage is not met and
       is listed in the pending list.
   * - 11
     - Icp x R spread -30.5% to +57.0% over 30 seeded samples, which gave
       3.66 to 10.39 MHz of bandwidth.
     - serious
     - Degenerated mirrors with units as separate instances (second review,
       case 3).
     - ``make pump-mismatch`` (schematic): the locked Icp x R within -6.1%
       and +2.8% of each corner's nominal, 4.62 to 8.17 MHz and at most
       1.88 dB in the loop analysis (model, C2 = 2.4 pF). Model bench rows
       bandwidth and peaking at every corner, at the seeded extremes.
   * - 12
     - The ring settled 21 ns before a release at 256 ns at ss, and
       leakage of its pull-up into the filtered bias moved it by about one
       band step after the search.
     - serious
     - RING_HOLD of 80 reference cycles, and the split pull-up (second
       review, case 2).
     - ``make startup`` (schematic): within +0.181%, +0.352% and +0.090%
       of the settled ring from the start of the band search at tt, ss and
       ff. Logic bench case ring_hold.
   * - 13
     - A held band drifts -25% to +37% over supply and temperature, beyond
       the control window.
     - serious for a product
     - CONTROL.recal starts a new calibration on loss of lock. A
       compensated ring supply is later work.
     - Logic bench cases loss_no_recal, loss_recal, ratio_step and
       spread_recal. The drift itself is still open (second review,
       case 1).
   * - 14
     - The ring followed the drive of vco_en, -1709 ppm between 1 kOhm and
       5 kOhm drivers.
     - moderate
     - An inverter pair inside the oscillator on vco_en and on every band
       bit. The band lines, whose switch gates the ring's nodes load, were
       the larger path.
     - Open-loop runs of the whole loop at tt (schematic): +1420.2 ppm
       behind 1 kOhm and behind 5 kOhm, under 0.1 ppm apart. Before the
       band bits were buffered the difference was -1205 ppm.
   * - 15
     - The whole loop had not been run on transistors into lock.
     - moderate
     - ``make loop-whole`` once at tt after the speed-up, and the settling
       run's transient beside the model's.
     - ``make loop-whole`` at tt for 1.0 us (schematic, see the README):
       at commit 4ee3158 with C2 = 2.4 pF it locked, +3.05 ps and
       -1.93 ppm over its last 50 cycles, 7,641 CPU seconds for the
       transistor run; at commit 3160ea2 with C2 = 1.6 pF, +3.04 ps and
       -2.54 ppm. The settling run's lock transient is plotted beside the
       model's in doc/plots/loop_lock.png.
   * - 16
     - The CPU targets summed to 152 to 182 CPU-minutes against the 160
       ceiling.
     - serious
     - Ceilings by stage (90, 140 and 160 CPU-minutes), loop bench 15 a
       corner, osc bench 4, model bench 5.
     - The README's CPU table, sign-off run of d3b36ce: osc bench 166 to
       194 CPU seconds a corner (under 4 minutes), model bench 291 to 331
       (232 to 273 in the run of 4ee3158, about 5 minutes), loop bench
       1,196 to 1,848 with its block benches (over 15 minutes).
   * - 17
     - model_error_pct compared the model with the settling run, which
       shares its fitted oscillator and divider.
     - serious
     - The model is compared cycle by cycle with the ten-cycle
       all-transistor run from the same 100 ps step.
     - Loop bench row model_agreement with C2 = 2.4 pF (see the README
       for the runs): 12.5% (tt), 10.5% (ss) and 11.5% (ff) of the
       transistor response's peak. The model decays a little more slowly
       than the all-transistor run at every corner. Against the settling
       run the model agrees within 3.4% to 6.7%.
   * - 18
     - A single worst sample could not judge both bandwidth limits, and
       degeneration spends the pump's compliance.
     - serious
     - Phase steps at the lowest and highest sampled Icp x R, and the pump
       checked at the window ends at ss, 0.665 V and -40 C.
     - Model bench rows bandwidth and peaking. cp_dc (schematic) at ss,
       0.665 V and -40 C: the pump's current at 0.20 V and at vdd - 0.20 V
       within -1.42% and -0.11% of mid-window, and up within 0.06% of down.
   * - 19
     - The logic bench has no corners, yet its cases need the ss and ff
       oscillators.
     - moderate
     - The oscillators are typed inputs in tests/cases, each naming its
       run.
     - Bench logic (25 cases, 0 failures).
   * - 20
     - The power row's logic share needs a synthesised netlist, and the
       new measurements need short tests.
     - minor
     - Synthesis by yosys with the kit's Liberty (the logic tests already
       synthesise it), and short tests of every new measurement.
     - Python tests of the lock time, the bandwidth and peaking from a
       step, the cycle-by-cycle agreement and each worst-of pick. The power
       bench now takes the logic's share from the flow's netlist after
       global routing, with parasitics estimated from the global routes, and
       OpenSTA at TT with the toggles of an Icarus run with spread on: 1.275
       mW of 3.681 mW in all (sign-off run of 6c3e98f).

Review of the calibrated loop
-----------------------------

These cases came from a reading of the background tracker that the plan added
after calibration had landed. The tracker has since been built, and each row
names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A band held at 3.0 GHz with +-1% spread tolerates only -21.9 mV of
       supply or +39 C of warming at tt from its calibration point, while
       the ring moves -25% to +37% over the whole ranges.
     - serious
     - A background tracker: window comparators on vctrl and a tracking
       code in the ring-bias reference ahead of its filter, stepped slowly
       while locked.
     - Drift bench (``signoff sim signoff/ravspread.toml drift --corner X``,
       schematic) and tracking bench (``benches/tracking.py``, model). Both
       rows miss: margin_pct is -18.72% at tt, -18.11% at ss and -16.35% at
       ff, and the crossed warming ramps at ss and tt lose lock, because
       code 255 reaches only x1.07 to x1.13 (doc/drift_range.rst). Open in
       signoff/pending.
   * - 22
     - A 7-bit linear code with no step above 0.6% cannot span the 1.93 to
       1 of reference current that the drift needs.
     - serious
     - An 8-bit code with a unit of about 0.34% of the middle current.
     - Drift bench, all corners (schematic): the largest step is 0.467 to
       0.517%, from code 0 to 1, and 0.06 to 0.07% at the top. The reach is
       short at the top (finding 21).
   * - 23
     - Calibrating only at each corner's own supply and temperature never
       runs the die that needs the most current.
     - serious
     - The drift bench calibrates at every extreme and moves to every
       other, and the tracking bench ramps between the crossed extremes.
     - Drift bench: four or five places a corner, each band moved to every
       other extreme (schematic). Tracking bench: ramps between the crossed
       extremes at ss, ff and both ways at tt (model). The crossed cases set
       both rows' misses.
   * - 24
     - With the control head unscaled, Kvco falls up to 27% on warming and
       rises up to 37% on cooling once the tracker restores the frequency.
     - serious
     - The control path's current follows the tracking code.
     - Not met. The code-scaled control path clamped the tuning line at
       code 128 (doc/failures/tracking-control-path-clamp.rst) and was
       taken out, so Kvco changes by x0.73 to x1.92 with the code tracked,
       and the loop analysis at the rising gain misses the bandwidth and
       peaking rows (drift bench and model.corners, doc/drift_range.rst).
       Open as tracking_gain in signoff/pending.
   * - 25
     - A tracker with only two taps leaves vctrl at a tap, and a 20 mV droop
       then takes the spread's peaks out of the window.
     - moderate
     - A third comparator at 0.50 vdd, and steps until its majority
       changes, over one spread period with spread on.
     - Tracking bench (model): each ramp case drops the supply 20 mV for
       50 us after the tracker has acted, and near_tap rides spread beside
       a tap without hunting. The droop held lock in every case that kept
       lock through its ramp.
   * - 26
     - A binary code switches 64 units against 63 near the middle code, so
       a step can reverse under threshold mismatch.
     - minor
     - The upper bits thermometer-coded in segments, each unit its own
       instance and degenerated.
     - ``make trk-mismatch`` (schematic, 20 seeds at ss and ff): steps of
       0.184 to 0.513% over codes 116 to 139, no reversal
       (doc/tracking_records.rst).

Review of the first tracker
---------------------------

These cases came from a reading of the first tracker, its benches and the
sign-off's cost. Rows 27 and 30 to 35 belong to the ring with a saturated head
and a flat reference, which is not built yet, so their runs have not been
made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The DAC's largest step is at the first carry: code 15 to 16 gives
       0.680%, 0.656% and 0.684% of the frequency at tt, ss and ff, while
       the drift bench samples only 0/1, 127 to 129 and 254/255 and prints
       0.50%.
     - serious
     - One unit cell for the low bits and the segments. The drift bench
       sweeps the reference current over all 256 codes by operating point
       and runs the ring at the largest steps, and the mismatch run covers
       every code.
     - Not yet run: the new ring and DAC are not built.
   * - 28
     - With spread on, vctrl between the middle and the upper tap and the
       code at 255, STATUS.track_end set and the recalibration request
       pulsed twice in three intervals, because the code end took the
       spread's shortcut. A needless calibration stops the clock for about
       5 us with 80 to 150 mV of window left.
     - moderate
     - A code end sets STATUS.track_end and requests a recalibration only
       while vctrl is outside the dead band (the outer tap held by
       majority) for a whole interval.
     - Logic bench, case spread_end (logic in Icarus with the loop model):
       at 8b225b4 the code sat at 255 for three spread periods with the
       mean vctrl at 0.385 V, STATUS 0x0049, no request and lock held. The
       tracker of 860f413 started a calibration at 267.82 us with
       track_end set. drift_track_tb checks the same on the tracker alone
       (doc/failures/tracking-end-spread-shortcut.rst).
   * - 29
     - TRACK_INTERVAL of 16 (the floor) steps the code every 64 ns against
       a 4 to 9 us bias filter. Warming 22.6 C in 20 us at tt with spread
       on, the code ran 128 to 240 and back to 102 in 250 steps, vctrl
       reached 0.692 V and lock was lost at 131 us. 512 held with 47 steps.
     - serious
     - An interval floor of 512 reference cycles, stated in the register
       map.
     - Tracking bench, case short_interval (model): at 8b225b4 the code went
       from 128 to 176 in 48 steps with no loss of lock. The tracker of
       860f413 ran 128 to 240 and back to 101 in 251 steps and lost lock at
       98.40 us (doc/failures/tracking-interval-floor.rst). drift_track_tb
       and ravspread_logic_tb check the floor.
   * - 30
     - The tracking bench's loop model extrapolates the corner's own-point
       tangents linearly. At ss the ramp then asks the code for x1.201
       where the drift bench needs x1.369, so a reach of x1.22 would pass
       drift_hold while drift_range fails.
     - serious
     - The model interpolates the held band's frequency measured at the
       four extremes and the corner's own point. Typed inputs name
       committed runs.
     - Not yet run: it waits for the drift bench of the new ring.
   * - 31
     - The first ring's head runs in triode from a reference of gate-at-rail
       devices, so code 255 reaches x1.10 to x1.12 against x1.37 in four
       attempts, and the held band moves -25% to +37%.
     - serious
     - A saturated head, a supply-independent, temperature-flat reference
       and a load not referred to vdd.
     - Not yet run: the new ring is not built (drift_range).
   * - 32
     - At ss, 0.665 V and 125 C, x1.20 of frequency puts vtop at 0.58 to
       0.62 V, past the head's saturation edge near 0.565 V, and a
       resistor-set reference at the passives' 0.8 repeats the first ring's
       fault.
     - serious
     - Head headroom held at the top code at ss, 0.665 V and 125 C and with
       the passives at 0.8 there, with wider stages.
     - Not yet run: the drift bench will print the head's Vds margin.
   * - 33
     - A ring current set by R moves with rscale while the bank moves with
       cscale, so band 0 at ss and band 31 at ff miss the range rows, and
       the top band nears 5.9 GHz at the ss crossing with the passives at
       0.8.
     - serious
     - A reference that follows the capacitors, the fixed load on kit
       capacitors, and the bank planned on every crossing of process with
       the passives.
     - Not yet run: osc and div benches and make crossings on the new ring.
   * - 34
     - The residual drift was judged on one diagonal only. The band
       switches' gates at vdd alone add -73 %/V at tt and -148 %/V at ss,
       and a 20 mV droop at -144 %/V takes vctrl to about 0.18 V at the
       spread's trough.
     - serious
     - Residual drift judged between every pair of the five points, switch
       gates driven from a level that does not follow vdd, and supply
       pushing within +-30 %/V.
     - Not yet run: drift bench, make pushing and the tracking bench's
       droop on the new ring.
   * - 35
     - With C2 = 2.4 pF and the seeded Icp x R extremes, -10% of Kvco/f
       gives about 3.9 MHz at ss and +10% about 2.65 dB.
     - serious
     - Kvco/f within -5% and +4% of its code-128 value, and the loop table
       redone for 2.4 pF.
     - Not yet run: the drift bench's gain change on the new ring
       (tracking_gain in signoff/pending).
   * - 36
     - The sign-off took 226 CPU-minutes against the 160 that CI on two
       cores allows. The flow and its router fault took 79 of them, the
       loop bench 44 and the div bench 12, and the 64-entry profile table
       was about half of the logic's cells.
     - serious
     - A budget per bench from the measured figures. The half profile
       table, a layout fault shown before detailed routing, the loop bench
       with no repeated runs, and the div bench near 2 CPU-minutes a
       corner.
     - CI run of 778a6ed (README, Sign-off run time): 172.1 CPU-minutes,
       of which the drift bench 30.7. The half table took the logic from
       12,724 to 9,875 cells and the flow bench from 2,571 to 1,815 CPU
       seconds. The layout fault, the modulus output delay written with the
       reference period, stopped the flow after clock tree synthesis with
       -1.24 ns of setup slack in 169 CPU seconds, caught by flow_setup,
       where the router fault took 2,170. Every loop run completed on its
       first attempt, but the loop bench (2,235 CPU seconds) and the div
       bench (636) stay over their budgets, and the total stays over 160
       (signoff_cpu in signoff/pending).
