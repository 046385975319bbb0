Loop bench figures voided at ff
===============================

In the clean-clone sign-off run of commit 54fb916 the loop bench printed every
figure at ff (12.45 ps, 32.4 ppm, model agreement 11.3%), but the sign-off gave
lock_corners, lock_frequency and model_agreement no value there. At ff the ring
runs stopped on the time step at 5 ps and at 4 ps and the settling run at 6 ps
before they completed at 3 ps and 4 ps, and each retry message quoted
ngspice's error line. The sign-off reads such a line in a bench's output as a
failed simulation and voids the run.

A run that stops on the time step is now reported in plain words and repeated
at the next shorter cap, and any other failure ends the bench. The ff runs
start at the caps that completed there, which also saves the stopped attempts
(about 1,100 CPU seconds at ff). The rerun of the loop bench at ff
(``signoff sim signoff/ravspread.toml loop --corner ff``, commit 009d44c) met
the three rows with the same figures in 1,425 CPU seconds.
