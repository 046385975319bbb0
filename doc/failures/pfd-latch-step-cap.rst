Detector of the project's own latches still needs a short step
===============================================================

With the kit flip-flops gone, the offset testbench still stopped with "Timestep
too small" at step caps of 10 and 20 ps (pfd_offsets, tt). At 5 ps an earlier
sizing ran at tt and ss but stopped 17 ns into the run at ff. The message named
the input node of the reference driver, as it had named the kit buffer's input
before. A driver alone with a 20 ps cap ran, and one static NOR latch behind it
stopped the same way, so the stop comes from the regenerating latch, not from
the driver or from the kit's parasitic networks.

The step that ngspice reports is the minimum step reached by cutting after
failed Newton solves, so every retry failed down to 1e-23 s. In ngspice's
source, the OSDI device load starts each solve from the previous iterate and
has no predictor. The likely cause is therefore that once a long step makes
Newton diverge on a latch edge, each shorter retry starts from the diverged
voltages. Trapezoidal and Gear integration, itl4 of 100, gmin and rshunt,
trtol, chgtol and a series resistor on the source did not help. The failure
moves with any small change to the deck, so a cap that runs once is no proof.

The figures also depend on the cap. At ff the pulse read 41.0 ps with a 5 ps
cap and 36.6 ps with 1 ps. The detector figures are therefore taken with a 1 ps
cap (``benches/pfd.py --step 1``, the default), and the detector's page records
which caps ran.

Shown by pfd_offsets at tt, ss and ff, and by a single latch in a separate deck.
