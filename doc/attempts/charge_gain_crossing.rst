Charge gain at ff with high passives
====================================

The pulse bench's charge gain at FOL must be at least 1.5 mV/fC at every
corner and crossing. It is lowest at the crossing with ff transistors and
high resistors and capacitors, where Cf is largest.

Figure before the attempts: 1.445 mV/fC on the extracted core (``make
crossings`` on 2026-12-22). Standing figure: 1.512 mV/fC after attempt 6
(``signoff sim`` of the pulse bench at the crossing on a copy of the kept
circuit, 2026-12-23, extracted core), against 1.598 mV/fC at ff_cold, the
lowest of the four corners (``signoff run signoff/frontend.toml`` of the
same day). ``make crossings`` was not run again for the kept circuit
(``signoff/pending``).

Attempt 1: Cf from 196 to 188 fF
--------------------------------

What changed: Cf, with estimated wire loads. Figure: 1.516 mV/fC on a
scratch copy (``signoff sim`` of the pulse bench, 2026-12-22, schematic).
Kept, but the extracted core lowered the gain by about 10%.

Attempt 2: Cf from 188 to 160 fF
--------------------------------

What changed: Cf, together with the lvt Mn1 and the longer switches of
switch_overdrive.rst, which cost about 8% of the gain. Figure: 1.596 mV/fC
on the schematic and 1.448 mV/fC on the extracted core (``signoff sim`` of
the pulse bench at the crossing, 2026-12-22). Kept.

Attempt 3: Cf from 160 to 140 fF
--------------------------------

What changed: Cf, with the core redrawn to match. Figure: 1.513 mV/fC at
the crossing, but the ladder residual at ss_cold rose to 12.3 ps against
its 10 ps row, and the 4.4 kohm phase margin at ff_cold fell to 76 degrees
(``signoff sim`` of the pulse, model and loop benches on a scratch copy,
extracted core, 2026-12-22). Not kept, because it trades a row of the four
corners for a crossing.

Attempt 4: a longer pull-up
---------------------------

The pull-up at OUT, whose rest current Mn1 carries, lowers the gain a
little through its output conductance at OUT. What changed: XMpu and its
bias copy XP11 from L = 0.25 to 0.35 um. Figure at the crossing:
1.649 mV/fC against 1.591 mV/fC before, on the schematic core, but the
ladder residual at ss_cold rose from 7.94 to 10.20 ps on the same
schematic copy (scratch runs of the pulse deck at the crossing and of the
model bench at ss_cold, 2026-12-23). XMpu alone at 0.35 um gave
1.614 mV/fC, with less pull-up current. Not kept, because it trades the
ladder residual at the four corners for a crossing.

Attempt 5: cascodes in the bias multiplier
------------------------------------------

The bias current rose 17 to 27% from 1.62 to 1.98 V, so the crossing at
1.62 V ran at a low current. What changed: NMOS cascodes on VBNC hold the
drains of XM1 and XM2 together, and the bias copies on PMOS diodes were
cascoded (``doc/design_notes.rst``). Figure at the crossing: 1.496 mV/fC
against 1.449 mV/fC before, with the ladder residual at ss_cold at
8.31 ps against 9.2 ps (``signoff sim`` of the pulse bench at the crossing
and of the model bench at ss_cold on a scratch copy, 2026-12-23, extracted
core). Kept, because every row at the four corners still held on that copy
(pulse, burst, dc, startup and noise benches at the four corners).

Attempt 6: Cf from 160 to 155 fF
--------------------------------

The cascodes gave back about 1 ps of the ladder residual's margin, which
pays for a slightly smaller Cf. What changed: Cf (w and l 8.43 um, in
tia.spice and layout/core.py). Figures on a scratch copy (``signoff sim``,
2026-12-23, extracted core): 1.512 mV/fC at the crossing, the ladder
residual at 8.97 ps (ss_cold), 9.00 ps (ss_hot), 6.33 ps (tt) and 4.73 ps
(ff_cold), the 4.4 kohm phase margin at 71.6 degrees (ss_cold) and the
TOA shift after 1 pC at -15.2 ps (ff_cold). Kept.

Analysis
--------

The gain at the crossing is set by Cf, which the high capacitors raise,
by the extracted capacitance at IN and OUT, and by the bias current at
1.62 V. A smaller Cf or a longer pull-up raises it, and each has cost the
ladder residual at ss_cold, the row that decides whether TOA follows TOT
for large hits. The cascodes of attempt 5 raised the gain at the crossing
and lowered the residual together, which left room for attempt 6.
``doc/crossings.rst`` gives the crossing's figure for the kept design.
