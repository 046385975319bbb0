Replica amplifier out of range at the top of the window
=======================================================

Once the pump units were degenerated and three devices high, the up current at
code 7 fell 5% from mid-window to vdd - 0.20 V at ss (cp_dc deck), where the
first pump's had risen by 0.8%. The up stacks had about 0.1 V across them there
and needed vbp near 0.29 V, but the replica amplifier's output cannot go much
below its tail node (vctrl less one gate-source voltage), so rep settled 28 mV
under vctrl and the up current was no longer trimmed to the down current.

The PMOS units now have eight fins, which raises vbp by about 55 mV for the
same current, the amplifier's tail carries two units and the steering switches
have sixteen fins. The up current at the top of the window is now within 1.8%
of mid-window at tt, ss and ff and at ss, 0.665 V and -40 C (cp_dc deck).
