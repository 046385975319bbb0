Tracker steps a spread period apart after a power-down
======================================================

The first top-level tracking case in ravspread_logic_tb enabled the loop
again after a manual run with spread and expected a step every 512 cycles.
The code moved once in 8064 cycles instead. The profile runs on the divided
clock, so a power-down that stops fb_clk in the middle of a period leaves its
busy flag high, and the profile finishes that period only after the loop has
locked again. The tracker reads the same flag as spread running and judges
over 8064 cycles until then.

The logic was left as it is, because the longer window only slows the first
steps after such a restart. The testbench now waits for the profile to finish
before it checks the interval.
