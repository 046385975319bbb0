Pump ripple bench and its time step
===================================

The pump bench first ran the bias, detector, pump and filter with a 50 ps step
cap and stopped with "Timestep too small" 44 ps after the first reference edge,
at the reference driver's input (tt).

Under a plain cap the net charge of a cycle moved with the cap in no regular
way. At tt, code 3 and 0.35 V the second cycle gave -0.0723, -0.0711, -0.0713,
-0.0948 and -0.0698 fC at caps of 1, 2, 3, 5 and 7 ps, and at ff a 3 ps cap read
the ripple 17% low against a 1 ps cap. The net charge is the small difference
of an up and a down pulse of about 1.2 fC each, so an error of a fraction of a
picosecond on one edge moves it by tens of percent. A 1 ps cap costs about 30
CPU seconds a sample.

The deck now holds a grid of breakpoints every 4 ps from 20 ps before each
reference edge to 400 ps after it (200 ps after a falling edge), with a 50 ps
cap in between. ngspice cuts the step after every breakpoint, so the steps in
the grid stay between 0.4 and 4 ps. Against the 1 ps cap the grid read the
ripple within 0.5% at tt (nominal and seed 2), 0.1% at ss and 4% at ff, in 8
CPU seconds a run against 15 at a plain 3 ps cap. A grid of 8 ps read 12% high
at tt. A run that stops is repeated with a plain 3 ps cap.

Shown by pump.sp at tt, ss and ff (nominal) and at tt (seed 2).
