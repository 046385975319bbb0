Pump bench operating point at doubled wire load
===============================================

With the wire load doubled (cwire = 0.30 fF), the pump bench at ff stopped at
seed 6 with "Transient op failed, timestep too small". Gmin and source stepping
both failed, with a singular matrix reported inside one of the detector's
latches (``signoff sim signoff/ravspread.toml pump --corner ff --at
cwire=3e-16``, schematic). The same seed had converged at 0.15 fF.

Moving the detector's initial conditions to nodesets, dropping KLU, raising gmin
to 1e-9 and adding gmin steps did not help. A shunt of 1 GOhm on every node
(rshunt = 1e9, it was 1e10) let the operating point converge. It adds under
1 nA a node. At ff with 0.15 fF the worst spur moved from -78.30 to -78.21 dBc
and the net charge of seed 2 from -0.2024 to -0.2083 fC a cycle
(``benches/pump.py --corner ff``), so the bench now runs with the 1 GOhm shunt.
The doubled-load run then read -75.37 dBc.
