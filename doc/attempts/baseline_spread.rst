Baseline spread under mismatch
==============================

The baseline is the VREF at which the discriminator switches with no hit,
found by the pulse bench's threshold scan. Its spread over mismatch sets
how much range the threshold DAC needs. The row asks for a standard
deviation of at most 5 mV over the 20 mismatch samples at tt.

Figure before the attempts: 11.7 mV (``signoff run signoff/frontend.toml`` on
2026-12-22, schematic). The first cut read 10.4 mV, with baselines from
0.245 to 0.278 V (``signoff sim`` of the pulse bench with 20 samples on
2026-12-22, schematic).

Where the spread comes from
---------------------------

A scratch operating-point deck of the front end, with the pulse bench's
twenty seeds and a bisection of VREF in place of its ramp, gave the same
11.6 mV as the sign-off run. Mismatch was removed from one group of devices
at a time by giving those instances a very large ``mult``, which only
divides the kit's mismatch term (ngspice on scratch decks built from the
pulse bench's sample decks, 2026-12-22, schematic). The sigmas over
the twenty samples were:

============================================ ========= ========= =========
Group without mismatch                       IN (mV)   FOL (mV)  baseline
============================================ ========= ========= =========
none                                         16.2      9.2       11.6
multiplier XM1, XM2                          6.7       5.6       8.7
VBP copy XN8, XP9                            16.2      8.6       10.4
multiplier PMOS XP1, XP2                     15.3      8.9       11.3
VBN diode XP3, XN3                           16.2      9.3       11.7
the whole discriminator and its VBD diode    16.2      9.2       8.9
XM1, XM2, XN8, XP9, XP1, XP2 together        1.4       1.8       5.3
============================================ ========= ========= =========

The multiplier's two NMOS devices dominate. XM1 carried 10 uA in
0.7 um2, and its threshold offset reached Mn1 twice, once through the
multiplier's current and once more through XN8, which copied XM1 from NG
into the separate VBP diode. In the discriminator, the first pair alone
gave 3.8 of its 5.1 mV.

Attempt 1: a wider ratio and more multiplier current
----------------------------------------------------

What changed, on scratch copies only: K = 16 at 10 uA, K = 4 at 20 uA,
K = 16 at 20 uA with a 20 uA VBP copy, and K = 16 at 30 uA. Figure: FOL sigma 8.1,
6.6, 5.1 and 5.6 mV, baseline 10.8, 9.6, 8.2 and 8.8 mV (scratch decks,
2026-12-22, schematic). The copy of XM1 into the VBP diode kept the spread
high whatever the multiplier did. Not kept.

Attempt 2: VBP from the multiplier's own diode
----------------------------------------------

What changed: XN8 is gone and VBP is the multiplier's PMOS diode, so I1
and I2 copy the multiplier's current without a second NMOS copy. The
multiplier runs at 20 uA a branch (XM1 two units at 5 uA/um and
L = 0.35 um, XM2 eight, XR1 3.3 kohm), and its diode is two VBP units, XP2
and XP9. The bias cell's own supply current stays near its old value
because the VBP copy's 10 uA is gone. Figure on scratch copies: FOL sigma
3.1 mV at K = 4 and 2.5 mV at K = 16, with the baseline still 4.3 mV
because of the discriminator (scratch decks, 2026-12-22, schematic). K = 4
was kept, so Mn1's operating point over the corners stays as it was.
Splitting the diode into two 5 um halves was tried first and moved the
branch current by 17 %, so every VBP unit stays 10 um by 1 um.

Attempt 3: a larger first pair in the discriminator
---------------------------------------------------

What changed: XM1p and XM1n went from 30 um by 0.15 um to 60 um by 0.3 um,
which keeps W/L at 200 and gives four times the area. Figure on scratch
copies: discriminator offset sigma 2.0 mV, baseline 3.6 mV. A 60 um by
0.15 um pair gave 2.7 and 3.7 mV and was not kept.

With attempts 2 and 3 in the circuits, ``signoff sim signoff/frontend.toml
pulse --corner tt`` (2026-12-22, schematic) gave a baseline sigma of
4.59 mV over the twenty samples, FOL sigma 3.22 mV, every sample firing
(function_mismatch 1). The margin is small and comes mostly from the
discriminator's offset, about 3.3 mV in these samples.

The longer pair raised the first stage's gain, and the hysteresis codes
fell by about a third (code 3 went to 0.486 mV at tt). The hysteresis
shares were resized with it, as described in ``hysteresis_crossings.rst``.

Other figures that moved, from ``signoff sim`` of the dc, pulse, startup,
power, noise and jitter benches on 2026-12-22 (schematic), against the
sign-off run of the same day and, for TOA, the pulse bench just before the
change:

- tail_margin_ib3 fell from 349 to 196 mV at ss_cold, because the 0.3 um
  pair needs more VSG. It is still above 50 mV.
- Mn1's current at ss_cold rose from 0.304 to 0.316 mA, so IN rests a few
  millivolts higher there. switch_rf0_overdrive at ss_cold went from 0.213
  to 0.209 V with ib = 3, and reads 0.253 V with ib = 0.
- gm1_rf spans 33.7 to 34.9 over the four corners, against 32.9 to 35.0.
- TOA of the 6 fC hit at tt went from 2.11 to 2.25 ns, from the larger
  gate capacitance of the first pair on FOL.
- The bias cell's supply current in the start-up bench reads 48.6 to
  73.9 uA over the corners (68.3 uA at tt).

Attempt 4: K = 16 with the lvt multiplier
-----------------------------------------

Mn1 and the multiplier's pair became lvt at L = 0.25 um for the switch
overdrive (``switch_overdrive.rst``), which left XM1 at 0.75 um2 instead of
1.4 um2 at the same current, and the pull-up's rest current, copied from
NG by a single lvt unit, went from 60 to 150 uA. The baseline spread rose to
7.24 mV (``signoff run signoff/frontend.toml`` on 2026-12-22, extracted
core).

What changed: K from 4 to 16 (XM2 48 um) and XR1 to 7.2 kohm, which keeps
Mn1's current at 0.456 mA at tt. Figure: 6.23 mV (``signoff sim`` of the
pulse bench with 20 samples at tt, extracted core, 2026-12-22). The whole
sign-off run on it then read a ladder residual of 11.0 ps at ss_cold and a
code 3 hysteresis of 1.005 mV at ss_hot, both over their rows, because the
bias currents follow the corners differently with K = 16. Not kept.

Attempt 5: four units in the pull-up's bias
-------------------------------------------

What changed: XN11 from one to four units (40 uA) and XP11 to 32 um, so
the pull-up's 150 uA is copied from larger devices. Figure: 5.87 mV
(``signoff sim`` of the pulse bench with 20 samples at tt, extracted core,
2026-12-22), on top of attempt 4. Not kept, because the bias cell would
then draw more than the 100 uA its row allows once every device on VDDA is
counted.

Analysis
--------

Most of the spread comes from XM1, whose threshold offset reaches Mn1's
current and through it IN and FOL, and XM1 must keep Mn1's length and
current density for the constant-gm bias. Its area only grows with the
multiplier's current, and the bias cell is already near its current row.
Splitting the multiplier's length from Mn1's would free it, at the cost of
the tracking of gm1 Rf over the corners, and is the next step.

Attempt 6: the pull-up's bias from the VBN diode
------------------------------------------------

The pull-up's 150 uA is fifteen times XN11's current, and XN11 was a
single lvt unit of XM1 (0.375 um2) mirrored from NG. Its offset moved the
pull-up's current, which Mn1 carries, and with it Mn1's VGS and the
baseline.

What changed: XN11 is a VBN unit (regular nfet, 2 um by 1 um) on the VBN
diode, which carries a VBP copy of the multiplier's current, so the
pull-up still follows the multiplier at 10 uA. K stays at 4. Figure:
4.13 mV (``signoff sim signoff/frontend.toml pulse --corner tt`` with 20
samples, extracted core, 2026-12-23), every sample firing, with the changes
of ``supply_current_crossing.rst`` attempt 2, ``startup_crossing.rst``
attempt 2 and ``burst_toa_shift.rst`` attempt 6 in the same copy. The
ladder residual at ss_cold went from 9.94 to 9.23 ps and the TOA shift
after a 1 pC hit at ff_cold from -19.1 to -17.1 ps against the same copy
without this change (``signoff sim`` of the model and burst benches,
extracted core, 2026-12-23). Kept; the row is met.
