Noise budget
============

The random jitter of ravspread is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the budget bench builds the output phase noise from two kinds of simulation of the schematic: ``.noise`` at operating points, which gives each device's current noise, and transients that give the ring's sensitivity to a charge or a current. Each source is then shaped by the loop at the slow corner after trim, and the sum is integrated from 10 kHz to 100 MHz at 3.0 GHz with spread off and N = 12. The jitter of a noiseless transient is never used as random jitter.

The specification's row holds the estimate to 5 ps rms at ss.

Running the bench
-----------------

Run the bench at the slow corner::

   .venv/bin/python benches/budget.py --corner ss --out build/budget/ss

Add ``--plot`` to redraw ``doc/plots/phase_noise_budget.png``. The bench prints one line a term and ends with ``random_jitter_ps``. It exits non-zero when a simulation fails, when a noise file or a waveform is missing or cannot be read, and when the kicks are not linear. Under ``signoff`` it takes the corner, the header and the netlist from the ``SIGNOFF_*`` variables and works in ``$SIGNOFF_DIR``.

The decks are plain ngspice files with their values in ``.param`` lines, and you can run each one by hand in a prepared folder:

================================  =====================================================================
deck                              what it simulates
================================  =====================================================================
``benches/budget_sense.sp``       ring frequency with a DC push on the filtered bias node and on the ring supply
``benches/budget_isf.sp``         one transient with 78 charge kicks on the three ring nodes
``benches/budget_ring_noise.sp``  ``.noise`` of the three stages held at one point of the cycle
``benches/budget_head_noise.sp``  ``.noise`` of the ring's bias, V-to-I and supply heads at the lock point
``benches/budget_pump_noise.sp``  ``.noise`` of the pump and its bias with both switches on
``benches/budget_edges.sp``       ``.noise``, input capacitance and drive current of one inverter stage
================================  =====================================================================

The bench splits the ring of ``circuits/vco.sp`` at its supply node ``vtop`` into two subcircuits, ``ring_core`` (stages, bank, tap) and ``ring_head`` (enable, bias, filter, V-to-I and supply heads), written to ``ring.spice`` in the run folder. Every element keeps its own line, so the two together are the same circuit, and the ring nodes and the filtered bias become reachable from the decks. The split fails when the two parts share any node other than ``vdd``, ``vss`` and ``vtop``. Note that the noise runs use ngspice's default solver, because KLU breaks ``.noise``.

Loop after trim
---------------

The loop's parameters come from the model bench's own block benches, run inside the budget bench at the same corner: the oscillator over the bands that the fit needs, the pump currents per code and the detector's reset pulse. The band and the pump code follow the logic's rule, code = round(G x N / delta count) - 4, at 3.0 GHz. The loop is that of ``model/loop.py`` with the corner's filter values and half a reference cycle of detector delay.

=================================  ====================
quantity at ss, 3.0 GHz            value
=================================  ====================
band, code                         4, 4
control voltage at lock            0.3122 V
Kvco                               1.399 GHz/V
Icp at code 4                      21.92 uA
reset pulse (mean of up and down)  68.6 ps
bandwidth, peaking                 5.72 MHz, 1.56 dB
=================================  ====================

Sources inside the loop (pump, detector, divider) reach the output through the closed loop H, and the oscillator's sources through 1 - H. The filter resistor's voltage reaches vctrl through C1 / (C1 + C2) and the C2 pole and is shaped as an oscillator source.

Ring stages
-----------

The impulse sensitivity function (ISF) of each ring node comes from one transient. The ring runs with its real output buffer and the 30 fF clock-tree load, with the bias filter in use and vctrl fed through 1 kOhm. Kicks of 2 fC (a 4 ps current pulse) land on a1, a2 and a3 in turn, one every 4.014 cycles, so that the 24 kicks on each node walk through the cycle. Six kicks of 4 fC on a1 follow as a linearity check. The rising crossings of the tap output are fitted stretch by stretch, each stretch with an offset of its own plus one common slow trend, and the shift at a kick is the step in offset, a phase advance for an earlier crossing. The first 1.5 cycles after each kick are left out while the amplitude settles. The ISF is Gamma = shift / charge in rad/C, and its phase is counted from the tap's rising crossing.

The stage noise comes from ``.noise`` at 36 frozen points of the last clean cycle before the kicks. At each point the node voltages of a1, a2, a3 and vtop are read from the transient and held by noiseless sources, and the short-circuit current into each ring node is read through a zero-volt source and a unit transresistance. ngspice lists each device's thermal and flicker parts. The white part of a device is taken at 3.0 GHz, where the bank switches, which reach the node through their capacitors, also count, and its flicker part as S x f at 10 kHz.

The ring's free-running phase noise follows the cyclostationary treatment of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998), in its sections on cyclostationary noise sources and on the upconversion of 1/f noise:

- White sources of every device add in power, so S_phi(f) = sum over nodes of mean_t[Gamma(t)^2 S_white(t)] / (2 pi f)^2.
- Each device's flicker noise is one slow source whose size follows the cycle, with an amplitude of sqrt(S_flicker(t) f). It enters through the mean of Gamma(t) times that amplitude, squared, over f (2 pi f)^2. Devices are uncorrelated, so the NMOS and PMOS of a stage are summed separately. Lumping them would let an odd ISF cancel their flicker.

These are the assumptions of this term:

- The ring is linear for the kicks. The 4 fC kicks agree with the 2 fC table within 3.3% of its peak in the run below.
- Gamma is interpolated linearly between the 24 measured phases of each node.
- The noise of a stage PMOS is counted where it enters the ring node. Its other end is on vtop, which is held by 2.4 pF, and is neglected.
- The kit's model cards carry no noise parameters, so the flicker noise is that of the BSIM-CMG defaults. The flicker part of every term is only as good as those defaults.

The ISF of the three nodes has the same shape, shifted by a third of a cycle, with a peak of about 9.8e12 rad/C. Its mean is large (2.0e12 to 3.5e12 rad/C), because charge put on a ring node ends partly on vtop and speeds the ring up, so flicker upconverts strongly. In the run below the stages' white term is 3.5e4 rad^2/s, the corner of their 1/f^3 region is 255 kHz, and the stages alone give -92.5 dBc/Hz at 1 MHz from the free-running carrier.

Ring supply and filtered bias
-----------------------------

The ring's heads (fixed head, control head and sink, and the V-to-I that drives them) reach the ring through the current into vtop. ``.noise`` of ``ring_head`` with vtop held at its mean gives that current's noise, and the ring's sensitivity to a DC current pushed into vtop (+0.885 MHz/uA) turns it into frequency. The devices of the bias reference and its filter (the reference stack, the filter resistor, the bypass and the power-down pull-up) are left out of this sum and counted in the next term instead.

The filtered bias has a term of its own. Its noise is the voltage noise at vbp from the bias devices, by ``.noise`` of the same deck, and the ring's measured sensitivity to vbp (-7.69 GHz/V, from a 1 nA push that moves vbp by 1.20 mV through the filter resistor) turns it into frequency. The bias filter's pole is at 18 kHz at ss. The filter resistor's own thermal noise gives 78% of the noise at vbp at 10 kHz and 95% at 100 kHz, so a larger filter capacitor, not a larger resistor, is the way to lower this term.

Both terms assume that the ring's response to vbp and to the vtop current is its DC sensitivity at every offset in the band, because both nodes are slow against the cycle.

Pump and bias
-------------

The pump's output current noise comes from ``.noise`` of ``circuits/cp.sp`` with ``circuits/bias.sp`` at the trimmed code, both switches on and vctrl held at the lock point. In lock the current reaches the filter only during the reset pulse, a share d = 68.6 ps x 250 MHz = 1.7% of each reference cycle. White noise is therefore weighted by d and flicker by d^2, because gating a slow noise by a periodic pulse keeps d times its amplitude in the baseband. The output phase is (2 pi N / Icp) H times the current noise. The bias reference's noise moves the up and down currents together and largely cancels at the output.

Filter resistor
---------------

The filter resistor is 8.5 kOhm x rscale with thermal noise 4kTR at the corner's temperature. The pump is an open circuit for it.

Divider, detector and buffer
----------------------------

These edges are estimates from ``.noise`` of one inverter stage at its switching point, with both input and output at half supply and the output held. A stage that charges its load C with current I reaches half supply after t = C vdd / (2 I), and its edge jitter is sqrt(S_i t / 2) / I, where S_i is its white current noise at 3.0 GHz. The current is the smaller of the rise and fall currents into a held half-supply output, and the load is measured as the next stage's input capacitance plus the wire load.

- The divider's output edge is taken as 8 two-fin stages at a fanout of four from the ring's edge, and each side of the detector as 4 more. Their edges are white timing noise at the reference rate, shaped by H.
- The output buffer is the ring's tap and the two stages of ``circuits/outbuf.sp`` into the 30 fF clock-tree load. Its edges are white timing noise at the output rate, outside the loop.

Results at ss
-------------

The estimate below is from the schematic, by ``.venv/bin/python benches/budget.py --corner ss --plot`` with a run folder of its own under ``build/`` (run budget-ss, 268 CPU seconds).

=======================  ==================  ====================
term                     estimate, ps rms    allocation, ps
=======================  ==================  ====================
ring devices             1.910               3.0
ring bias (filtered)     0.914               1.3
pump and bias            0.285               1.5
filter resistor          0.704               1.0
divider and detector     0.077               1.0
buffer                   0.012               0.5
sum in power             2.251               3.9
=======================  ==================  ====================

The ring devices split into 1.438 ps from the stages and 1.257 ps from the supply heads, and the pump and bias into 0.285 ps from the pump and 0.002 ps from its bias. Every term is inside its allocation, and the sum is 2.25 ps against the row's 5 ps.

Two development runs at ss checked the method's own settings. They were made with the model bench's earlier oscillator fit, which chose code 6 and gave 2.143 ps in all with the settings above. A 3 ps step in the kick run, against 2 ps, gave 2.147 ps (ring stages 1.405 ps), and 72 frozen points, against 36, gave 2.143 ps (ring stages 1.398 ps).

The measures of the bench (the jitter integration, the ISF extraction, the loop shaping, the edge jitter and the readers of the noise and waveform files) are tested without ngspice by ``pytest tests/test_budget.py``.

.. image:: plots/phase_noise_budget.png

The plot shows L(f) = S_phi / 2 of each term and the total at 3.0 GHz. It is drawn by the same run and is an estimate from the schematic. The filtered bias leads below 300 kHz, where the loop's high-pass has not yet cut the filter resistor's noise, and the ring devices lead from there to the loop bandwidth.

What the estimate leaves out
----------------------------

The reference's own phase noise is outside the budget. The modulator is idle at N = 12 with spread off. Supply noise and the noise of the logic's outputs into the analog blocks are not included. The estimate is made at ss only, with each source at its operating point, and it is not checked against a noise transient, which ngspice cannot run.
