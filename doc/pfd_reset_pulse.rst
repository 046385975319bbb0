Detector reset pulse
====================

At zero phase error the detector still drives up and dn together for a short
reset pulse (48.5 ps at tt). The pulse has two limits. It must outlast the
pump's switching, so that both current sources reach their full current before
it ends and a small phase error moves the charge at the full slope. This is
tightest at ff, where the pulse is shortest. It must also be short enough that
the charge it passes through the mismatch of the two sources keeps the 250 MHz
ripple on vctrl under the reference spur allocation of 0.25 mV (ravspread
architecture, Budgets), against the 4 mV that the spur row's -35 dBc allows at
2.2 GHz/V. This is tightest at ss, where the pulse is longest. Both limits
are checked at tt, ss and ff and at the four crossings that ``make crossings``
runs. The pulse is a line of gate delays and moves from 36.6 ps at ff to
67.1 ps at ss, so it does not stay inside a 40 to 60 ps window, but that
window is not one of the two limits.

Switching testbench
-------------------

The deck benches/pfd_switch.sp drives the detector through the bench's clock
driver into the pump and its bias, with vctrl held at mid window, as the offset
deck does. After three cycles at zero offset the divided clock comes 500 ps
late for one cycle and 500 ps early for the next, so that each source runs
alone long enough to settle. A last cycle at zero offset gives the pulse. Run
it at a corner and trim code as follows, and add ``--at name=value`` for a
crossing::

    .venv/bin/python benches/pfd.py --switching --corner ss --code 0

A source's switching time runs from the 50% crossing of its output switch's
gate (up_b falling for the up source, dn rising for the down source) until the
current into vctrl enters the band of 10% about its full value and stays there.
The full value is the mean over the 100 ps that end 20 ps before the other
switch's gate moves. The overshoot and the dip that follow a gate edge count as
switching. A current that still moves by more than 2.5% over those 100 ps, or
that is already inside the band at the edge, fails the run. The script prints
these figures:

===================  ================================================================
figure               meaning
===================  ================================================================
pulse_ps             mean of the up and dn pulses at zero offset, at half vdd
up_switching_ps      switching time of the up source
dn_switching_ps      switching time of the down source
switching_ps         the larger of the two
switching_margin_ps  the shorter of the up and dn pulses minus switching_ps
iup_ua, idn_ua       full current of each source
===================  ================================================================

The step is capped at 1 ps. At code 7 the deck loads the detector as the
offset deck does, and the pulses of the two decks agree within 0.05 ps at
every corner and crossing below.

Ripple
------

The ripple is the pump bench's (benches/pump.py). It runs the bias, detector,
pump and filter on transistors at the corner's lock point for 3.0 GHz, with
the nominal circuit and ten seeded threshold-offset samples. The divided clock
runs at zero offset, so the charge that the reset pulse lets through the
sources' mismatch, with the switching charge, comes as one pulse in each
cycle. The worst 250 MHz ripple of the eleven samples therefore bounds the
locked ripple from above.

Results
-------

Every figure is from the schematic. Switching is the worse of codes 0 and 7
and of the two sources, and the source and code that set it are given. The
margin is the smaller of the two codes' switching_ps margins. The ripple
margin is the allocation over the ripple.

================  =====  ================  ======  ====  ========  ======  ====
case              pulse  switching         margin  held  ripple    margin  held
                  (ps)   (ps)              (ps)          (mV)      (dB)
================  =====  ================  ======  ====  ========  ======  ====
tt                48.5   14.4 (up, 7)      34.1    yes   0.0275    19.2    yes
ss                67.1   31.7 (up, 0)      35.3    yes   0.0164    23.7    yes
ff                36.6   13.7 (up, 7)      22.8    yes   0.0344    17.2    yes
ss_cold           56.1   19.6 (up, 0)      36.4    yes   0.0232    20.6    yes
ff_hot_low        47.7   21.7 (up, 0)      25.8    yes   0.0247    20.1    yes
ss_passives_low   67.1   17.0 (up, 7)      49.8    yes   0.0411    15.7    yes
ff_passives_high  36.5   19.1 (up, 0)      17.3    yes   0.0179    22.9    yes
================  =====  ================  ======  ====  ========  ======  ====

The crossings are those of the crossings report: ss at -40 C (ss_cold), ff at
125 C and 0.665 V (ff_hot_low), ss with R and C x 0.8 (ss_passives_low) and ff
with R and C x 1.2 (ff_passives_high).

Both limits hold everywhere. The least switching margin is 17.3 ps, at ff with
the passives high, where the up source at code 0 (12.1 uA) takes 19.1 ps
against a 36.5 ps pulse. The slowest source of all is the up source at code 0
at ss (8.8 uA), whose overshoot and dip take 31.7 ps to settle, inside that
corner's 67.1 ps pulse. At ss the ripple is 0.016 mV, 24 dB under the
allocation, and the largest ripple, 0.041 mV at ss with the passives low, is
still 16 dB under it. The pump bench reads the ripple at the lock point only.
The cp_tran deck, with its ideal pulses set to 67 ps, reads it at the bottom,
middle and top of the window (code 7, nominal circuit): 0.0045, 0.0015 and
0.0121 mV at ss, and 0.0101, 0.0015 and 0.0453 mV at ss with the passives low.
The worst of these is 14.9 dB under the allocation.

Runs
----

The switching runs used commit 183a000 with the switching deck and the
``--switching`` option added, and the pump and cp_tran runs the circuits and
benches of commit 183a000. Each ran on one core, and the CPU seconds are the
whole command's.

- ``benches/pfd.py --switching --code C --corner X``, with ``--at temp=-40``
  at ss, ``--at temp=125 --at vdd=0.665`` at ff, ``--at rscale=0.8 --at
  cscale=0.8`` at ss and ``--at rscale=1.2 --at cscale=1.2`` at ff for the
  crossings, codes 0 and 7, 116 to 153 CPU seconds a run.
- ``benches/pump.py --corner X`` with the same ``--at`` options, 78 to 103
  CPU seconds a run. Its seven spurs equal those of the README's results
  table and of the crossings report (-86.31 dBc at ss).
- benches/cp_tran.sp with ``.param tp=67p``, run by ``python -m benches.ngrun
  --corner ss --kit INVx2_ASAP7_75t_L``, and with ``--at rscale=0.8 --at
  cscale=0.8``, 148 CPU seconds a run.
