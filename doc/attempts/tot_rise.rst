TOT rising along the ladder
===========================

The row ``ladder_tot_rises`` asks that TOT rise from each charge of the
model bench's ladder to the next, at every corner, so that TOA is a
single-valued function of TOT. The walk correction fits TOA against TOT
with a cubic, and a TOT that falls and rises again belongs to several
charges with different TOA.

Standing figure: TOT falls from the 331 fC hit to the 531 fC hit by
0.077 ns at tt and by 0.284 ns at ss_hot, and rises at ss_cold and
ff_cold (``signoff sim signoff/frontend.toml model --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1`` on commit d71cf82,
2026-12-23, extracted core). The bias change for the crossings came after
that run.

Cause, as far as it was found
-----------------------------

Runs of the ladder between 100 fC and 5 pC on scratch copies (2026-12-23,
schematic core, with IN, OUT, D1, FOL and the pull-up's gate saved) point
to the following cause. They were not repeated for this page. Once a hit of a few hundred femtocoulombs cuts Mn1 off, I2
charges Mn1's drain D1 towards VDDA and turns the cascode off. When IN
comes back, Mn1 must first discharge D1, so IN overshoots its rest and FOL
then undershoots its baseline, which ends the TOT of 300 to 550 fC hits
early. Above that range the input clamp holds IN, and TOT rises steeply up
to about 3 pC, where the cubic's residual reaches about 200 ps.

Attempt 1: a sink on Mn1's drain driven by FOL
----------------------------------------------

What changed: the slew booster XMb was replaced by XMhold, a regular
nfet_01v8 of 10/0.5 um (two fingers) from D1 to VSS with its gate on FOL.
It is off at FOL's 0.17 to 0.31 V baseline and takes I2 from D1 once FOL is
about 0.5 V above it, so D1 stays low while Mn1 is cut off. The layout
script placed it in XMb's slot.

Figures (``signoff sim signoff/frontend.toml model`` at each corner on a
scratch copy of commit 428b080 with this change, extracted core,
2026-12-23): the smallest TOT step along the ladder is +0.048 ns at tt,
+0.043 ns at ss_cold, +0.047 ns at ss_hot and +0.045 ns at ff_cold, so TOT
rises at every corner. ``time_walk_residual`` reads 7.72, 8.53, 7.58 and
6.94 ps and ``ladder_residual`` 7.99, 9.02, 7.77 and 7.14 ps (at most 10
each), ``model_agreement`` 0.12 to 0.15%. The other benches of that copy
were run at tt, where every row was met; at ss_cold they were still
running, and at ss_hot and ff_cold, at the crossings, with the bias
change for the crossings and with the planted faults they were not run.

Not kept yet: the change had not been checked on every row and at the
crossings, and its drawn core was not checked here for DRC and LVS, when
this design was frozen for its sign-off run, so the row stays open in ``signoff/pending``. It is the
first of the attempts the row asks for, and the one to carry on with.
