Charge gain at ff with high passives
====================================

The pulse bench's charge gain at FOL must be at least 1.5 mV/fC at every
corner and crossing. It is lowest at the crossing with ff transistors and
high resistors and capacitors, where Cf is largest.

Figure before the attempts: 1.445 mV/fC on the extracted core (``make
crossings`` on 2026-12-22). Standing figure: 1.449 mV/fC (``make
crossings`` on 2026-12-23, extracted core), against 1.583 mV/fC at
ss_cold, the lowest of the four corners (``signoff run
signoff/frontend.toml`` of the same day).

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

Analysis
--------

The gain at the crossing is set by Cf, which the high capacitors raise,
and by the extracted capacitance at IN and OUT. A smaller Cf or a longer
pull-up raises it, and each has cost the ladder residual at ss_cold, the
row that decides whether TOA follows TOT for large hits. The row stays open
at this crossing with its best figure, the kept design's, which
``doc/crossings.rst`` gives.
