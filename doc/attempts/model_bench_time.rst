Model bench run time
====================

The specification aims CI at 30 minutes on eight cores. On commit 428b080
it took 49 min 42 s, and the model bench set the length twice: its 20
ladder hits ran one after another, each a transient of 60 to 140 ns at a
10 ps step, and two planted faults rerun it at all four corners. At
ss_cold the bench took 12 min 19 s of wall time and 740.7 s of CPU time
(``/usr/bin/time -v signoff sim signoff/frontend.toml model --corner
ss_cold --samples 0 -j 1`` on a copy of commit 428b080, 2026-12-23,
extracted core). CI itself was not timed again here.

The bench's figures must stay where they were: the time-walk residuals
within 0.3 ps, and TOA and TOT at 6 fC and in the model at 15 fC within
1 ps. What each attempt below does to single hits was measured at tt on
scratch decks made from the ladder deck of the sign-off run of commit
428b080 (``signoff sim signoff/frontend.toml pulse model --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 8`` on a clean clone,
2026-12-23), with the hits of 6 fC, 50 fC, 531 fC and 60 pC, each ended
20 ns after OUT fell. Every figure is the largest difference over the four
hits from that run's own raw files: TOA and TOT at OUT, and FOL's leading
and trailing crossings of the threshold and of 1 mV either side, which the
model reads. CPU time is that of the scratch deck's four hits.

Attempt 1: record ended after OUT falls
---------------------------------------

What changed: each hit stops when OUT rises and when it falls, and runs
on for 20 ns, in place of a record that ends 50 to 130 ns after the hit.
The step stays at 10 ps. Figure: every edge as before to the last digit,
21,259 time points and 62.6 s for the four hits. Kept, with 15 ns after
the fall and the hit 2 ns into the record (see the design notes), which
also left every figure unchanged and took 35.6 s.

Attempt 2: larger or adaptive time steps
----------------------------------------

What changed: the largest time step, and ngspice's truncation control
(``trtol``, ``chgtol``, ``reltol``, ``newtrunc``), on the decks of
attempt 1.

=========================================== ======= ======= ========= ========= ==========
Largest step and options                    Points  CPU (s) TOA (ps)  TOT (ps)  FOL (ps)
=========================================== ======= ======= ========= ========= ==========
5 ps                                        31,317  91.4    0.29      1.07      0.93
10 ps (attempt 1)                           21,259  62.6    0.00      0.00      0.00
20 ps                                       7,889   31.8    1.15      1.15      0.81
30 ps                                       5,291   24.6    2.39      2.46      2.03
50 ps                                       3,210   19.0    6.39      7.95      5.35
50 ps, trtol=1                              3,283   18.5    1.38      4.09      5.35
100 ps, trtol=1                             1,763   15.4    5.66      11.47     15.36
100 ps, trtol=0.1                           2,011   15.7    3.95      3.91      6.38
100 ps, reltol=1e-4                         1,789   16.0    6.68      11.92     15.35
100 ps, newtrunc, ltereltol=1e-5            1,665   16.1    13.80     19.31     15.36
100 ps, chgtol=1e-16                        1,730   15.5    7.55      5.76      18.73
100 ps, chgtol=1e-17                        1,793   17.5    5.83      16.40     17.94
200 ps                                      881     11.9    44.14     73.25     48.44
200 ps, chgtol=1e-18                        1,156   15.0    5.80      10.12     17.86
200 ps, chgtol=1e-18, trtol=0.05            9,865   46.7    0.61      1.80      1.40
200 ps, chgtol=1e-18, trtol=0.01            28,012  122.2   0.35      0.89      1.10
=========================================== ======= ======= ========= ========= ==========

With ngspice's default tolerances the number of points follows the largest
step, so the step sat at that value almost everywhere, and only OUT's own
edges got finer points (steps of 12 to 20 ps there with a largest step of
100 ps). ngspice weighs the truncation error against a fraction of each
node's whole charge, not of its change, which is why it hardly cuts the
step. The errors are not those of reading between points: the 10 ps
solution read at the 100 ps run's own time points moved OUT's edges by at
most 0.13 ps. Only ``chgtol`` near zero with a small ``trtol`` brought the
edges within about 1 ps, and it then placed more points than the fixed
10 ps step. Breakpoints placed only around the edges were not
tried: after each breakpoint ngspice restarts at first order with a tenth
of the step, and the trailing edge of a hit is not known before it is run.
Not kept. Each hit holds its 10 ps step from start to end.

Attempt 3: hits and delay runs in parallel processes
----------------------------------------------------

What changed: the threshold scan runs beside the noise deck, then the 20
hits and the two 15 fC runs at VTH ±1 mV are shared over three ngspice
processes, balanced by their expected number of time points. The 120
discriminator delay runs follow, again in three processes, balanced by
their length.

Figure at ss_cold, with every ladder figure as before: 2 min 44 s of wall
time and 413 s of CPU time on the working copy, and 3 min 9 s and 473 s on
commit d71cf82 while other jobs kept the machine's load average near 5
(``/usr/bin/time -v signoff sim signoff/frontend.toml model --corner
ss_cold --samples 0 -j 1``, 2026-12-23). The CPU time of the second run by
part, from the bench's own report and the times at which its files were
written:

======================================== ========== ==========
Part                                     Before (s) After (s)
======================================== ========== ==========
threshold scan                           about 30   31.4
ladder hits                              559        264
two 15 fC runs at VTH ±1 mV              46         41.5
noise                                    7          8.9
discriminator delay runs                 94         121.9
model and measurement in Python          not timed  2.4
whole bench, user and system             740.7      473.4
======================================== ========== ==========

The parts before are taken from the times at which the old bench wrote
its files, since it ran one process at a time. Its scan is the time to the
first hit's file less that hit's own, and its Python was not timed. Split over two processes at
tt, the raw file of every ladder hit and every printed figure were the
same to the last bit as over three (a scratch run of the bench with two
groups against ``signoff sim`` at tt, both of the working copy,
2026-12-23). Kept.
