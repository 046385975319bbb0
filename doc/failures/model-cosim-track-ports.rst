Tracker ports of the logic in the model decks
=============================================

The logic's co-simulation wrapper gained the tracker's lines as two ports of their own, the three comparator inputs after din and the 20 code and enable outputs after dout, because the shim passes at most 32 bits a port. The model bench's cold start at 2.4 GHz then stopped at once (run model-tt, `signoff sim signoff/ravspread.toml model --corner tt`), with ngspice warning of mismatched co-simulator input counts (3 of 6) and output counts (22 of 42), which the bench treats as a failure. The loop bench's settling and transistor decks and the power deck listed the same three inputs and 22 outputs.

Every deck that runs the logic in d_cosim now lists all six inputs and 42 outputs. The comparator inputs are held low through the clock bridge, which the tracker reads as vctrl inside its dead band, so its code stays at 128. The code outputs are left open. In the model the oscillator's code input is held at the middle code, and in the transistor decks the code lines are driven at 128 from fixed sources. A test of the model bench checks the counts against the wrapper's ports.
