Margins at doubled wire load
============================

ravspread is a pre-layout design, so every local net of every block carries an
estimated wire load, cwire = 0.15 fF, and no extracted layout exists. This page
shows how each row's margin moves when that estimate is doubled to 0.30 fF.
Each bench runs at the corner where its rows have the least margin in the
sign-off run, with ``--at cwire=3e-16``. The oscillator's two range rows have
their least margins at different corners, so the osc bench runs at ff and at
ss. The logic bench and the reset test simulate the logic in Icarus, with no
wires, and are not run.

You can make the runs and the table with ``make wireload`` after a whole
``signoff run``, whose ``build/signoff/ravspread/spec/values.csv`` gives the
figures at 0.15 fF. The script exits non-zero when that file is missing, when a
run fails, or when a row fails at 0.30 fF.

Results
-------

The figures at 0.15 fF are those of the sign-off run, ``.ci/run`` on a clean
clone of commit 56769d8. The figures at 0.30 fF come from ``signoff sim
signoff/ravspread.toml BENCH --corner CORNER --at cwire=3e-16``, one run per
bench and corner, listed below the table. The margin is the distance to the
nearer limit in the row's unit. Every figure is from the schematic, except
that lock time, bandwidth, peaking, deviation, modulation frequency and peak
reduction come from the model fitted to the schematic's block benches at the
same load, and random jitter is an estimate from .noise and the ring's impulse
sensitivity.

====================  ======  ==================  =========  =========  ==============  ==============  =====
row                   corner  limit               0.15 fF    0.30 fF    margin, 0.15    margin, 0.30    unit
====================  ======  ==================  =========  =========  ==============  ==============  =====
range_low             ff      at most 2.35        2.2673     2.2657     0.0827          0.0843          GHz
range_low             ss      at most 2.35        0.9604     0.9599     1.39            1.39            GHz
range_high            ff      at least 3.65       6.022      6.0201     2.372           2.370           GHz
range_high            ss      at least 3.65       3.833      3.8314     0.183           0.1814          GHz
band_overlap          ff      at least 0.5        8.546      8.522      8.046           8.022           %
band_overlap          ss      at least 0.5        3.974      3.981      3.474           3.481           %
divider_modulus       ff      at most 0           0          0          0               0
lock_time             ss      at most 10          5.2935     5.297      4.707           4.703           us
bandwidth             ss      4 to 10             5.065      5.19       1.065           1.19            MHz
peaking               ss      at most 2.5         1.5796     1.6591     0.9204          0.8409          dB
random_jitter         ss      at most 5           2.251      2.257      2.749           2.743           ps
spread_deviation      ss      at most 3           0.0849     0.0415     2.915           2.958           %
modulation_frequency  ss      at most 1           0.0043     0.0184     0.9957          0.9816          %
peak_reduction        ss      at least 10         13.879     13.859     3.879           3.859           dB
ref_spur              ff      at most -35         -78.21     -75.37     43.21           40.37           dBc
power                 tt      at most 12          3.0401     3.0376     8.960           8.962           mW
lock_typical          tt      at most 20          10.889     8.498      9.111           11.50           ps
lock_corners          tt      at most 20          10.889     8.498      9.111           11.50           ps
lock_frequency        tt      at most 100         32.258     37.285     67.74           62.71           ppm
model_agreement       tt      at most 20          8.906      8.715      11.09           11.29           %
====================  ======  ==================  =========  =========  ==============  ==============  =====

Every row holds at 0.30 fF. The divider counts every period right at the top
band at ff with either load, so its margin of zero miscounts does not move.

The phase error of the settling run moved most, by 2.4 ps or 12% of its limit,
and away from the limit: the run reads 8.5 ps at 0.30 fF against 10.9 ps at
0.15 fF. The figure is the largest error over the last 50 of 100 cycles, which
the slow tail of the step response sets, so a small change in the loop's
start or gain moves it by picoseconds. The lock frequency moved 5 ppm the other
way.

The tightest margin, range_low at ff (band 31 at vctrl = 0.20 V reaches
2.267 GHz against 2.35), grew by 1.6 MHz, because the extra load slows the
ring. The least margin at the top of the range, range_high at ss, shrank by
1.6 MHz to 181 MHz. The spur rose by 2.8 dB at ff and keeps 40 dB of margin.
The peaking at ss rose by 0.08 dB and the lowest bandwidth by 0.13 MHz.

Runs at 0.30 fF
---------------

====================  ======  ==============================================
bench                 corner  commit
====================  ======  ==============================================
osc                   ff, ss  93fe23d with local changes
div                   ff      56769d8
model                 ss      31d365f with local changes
loop                  tt      31d365f with local changes
pump                  ff      96f3031 with the new benches as local changes
budget                ss      31d365f with local changes
power                 tt      96f3031 with the new benches as local changes
====================  ======  ==============================================

The circuits did not change between these commits and 56769d8. The benches
changed only in ways that leave their figures as they were where a run
converged on its first try: the pump bench's retries of a failed operating point
and of a slow ring, and a parameter of the oscillator runs that stays at its
default in these benches.
