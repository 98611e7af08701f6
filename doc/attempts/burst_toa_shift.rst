TOA shift after a 1 pC hit
==========================

The burst bench places a 6 fC hit 25 ns after the OUT fall of a larger hit
and compares its TOA with that of an isolated 6 fC hit. After 1 pC the row
allows 20 ps either way.

Standing figure: -36.5 to -52.8 ps over the four corners (``signoff run
signoff/frontend.toml`` on 2026-12-22, schematic). Before the input clamp
and the pull-up were added it was -58.2 ps at tt and -104.1 ps at ss_cold
(``signoff sim`` of the burst bench, 2026-12-22, schematic).

A scratch run of a lone 1 pC hit at ss_cold showed FOL 0.3 to 0.4 mV above
its rest 25 ns after OUT fell, which is enough to move a 6 fC edge by about
40 ps. The filtered VBP line was 0.7 mV below its rest at that time, kicked
by Mn1's drain through the gate-drain overlap of the I2 sources, and the
pull-up's gate was 6 mV above its rest and decaying with its 40 ns time
constant.

Attempt 1: faster pull-up gate
------------------------------

What changed: the pull-up's gate resistor went from 200 kohm to 25 kohm, so
its gate returns to rest within 5 ns. Figure: -175.6 ps at tt and
-145.0 ps at ss_cold, with the 5 pC and 60 pC hits or the hits after them
no longer firing exactly once, and output noise up from 0.565 to 0.678 mV
at tt (``signoff sim`` of the burst and noise benches on a scratch copy,
2026-12-22, schematic). Not kept.

Diagnosis
---------

A scratch copy with an ideal 50 pF from the filtered VBP line to VDDA read
+6.1 ps at ss_hot and +0.4 ps at tt (``signoff sim`` of the burst bench,
2026-12-22, schematic), so the VBP line's kick is nearly the whole shift.

Attempt 2: cascode on the I2 sources
------------------------------------

What changed: a 600 um PMOS cascode, gated from the filtered VBPC line, went
between the I2 sources and Mn1's drain, so that the drain's swing no longer
reaches the sources' gates. Figure: -23.9 to -38.5 ps over the four corners
(``signoff sim`` of the burst bench on a scratch copy, 2026-12-22,
schematic). The kick moved to the VBPC line and other paths. Not kept.

Attempt 3: more capacitance on the VBP line
-------------------------------------------

What changed: the filtered VBP line carries ten 1 pF MOS capacitors instead
of one, and its resistor went from 60 to 18 kohm to keep its time constant
near 0.22 us. With a 10 uA VBP diode the line had to be slewed by 10 uA at
power-up, and FOL settled only after 2.36 us at ss_cold; a scratch copy with
a 20 uA diode branch settled within 1.62 us. Figure on that copy: -8.9 to
+1.1 ps over the four corners (``signoff sim`` of the burst and startup
benches, 2026-12-22, schematic). Kept.

Standing figure after the bias change
-------------------------------------

The bias now takes VBP from the beta multiplier's own 20 uA branch (see
``baseline_spread.rst``), which serves the start-up too, but a kick on the
core's VBP line now reaches the multiplier through the 18 kohm resistor.
With that bias and the pull-up at 60 uA the shift is -9.9 to -17.7 ps over
the four corners, with start-up after a 10 ns ramp at 1.05 to 1.93 us
(``signoff sim`` of the burst and startup benches, 2026-12-22, schematic).
The row is met with 2.3 ps to spare. A 27 kohm resistor brought the shift
to -6.9 to -16.2 ps but start-up to 2.62 us at ss_cold, so it was not kept.

Attempt 4: the lines that the extracted core leaves moving
----------------------------------------------------------

On the first extracted core the shift was -40.5 to -58.8 ps, and with the
lvt Mn1, the 150 uA pull-up and the redrawn core it was -33.5 ps at tt and
-15.4 ps at ss_cold (``signoff sim`` of the burst bench, extracted core,
2026-12-22). Holding one line at a time with an ideal 1 nF in a copy of the
extracted netlist at tt moved it by +8.4 ps for the filtered VBP line,
+8.4 ps for VBNF, +4 ps for the pull-up's gate and under 2 ps for VBPCF,
VBNCF and VCLAMPF. VREF, kicked by the discriminator's input pair, was
0.11 mV low 25 ns after the hit.

What a filter leaves on its line after a hit is the charge that its
resistor let through while the hit held the line, so it falls as
1/(RC * C). What changed: the threshold filter's capacitor from 2 to 6 pF
with its 100 kohm, and VBNF's filter from 170 kohm with 1 pF to 85 kohm
with 2 pF, which keeps its corner and its start-up. A third capacitor on
VBNF without the lower resistor gave -15.8 ps but start-up after 2.76 us at
ss_hot, and a 27 kohm VBP resistor added only 1.1 ps. Figure: -15.9 ps at
tt, with start-up after 1.45 us at ss_hot and 1.15 us at ss_cold (scratch
runs of the burst and startup decks on a copy of the extracted netlist,
2026-12-22). Kept. The sign-off run in the README gives the figures at the
four corners.

Attempt 5: 8 pF on VREF
-----------------------

With attempt 4 the sign-off run read -18.3 ps at tt, -16.3 ps at ss_hot,
-0.4 ps at ss_cold and -20.3 ps at ff_cold, 0.3 ps outside the row
(``signoff run signoff/frontend.toml`` on 2026-12-22, extracted core).
What changed: the threshold filter's capacitor from 6 to 8 pF. Figure:
-19.3 ps at ff_cold, against -20.3 ps with 6 pF in the same scratch run
(burst deck on a copy of the extracted netlist, 2026-12-22). Not kept: it
leaves 0.7 ps of margin for another 2 pF of MIM area, and VBNF and the
filtered VBP line, which leave more, are the better place for the next
attempt.

Attempt 6: 200 kohm in the threshold filter
-------------------------------------------

What changed: the threshold filter's resistor from 100 to 200 kohm with
its 6 pF, which halves what the resistor lets onto VREF while a large hit
holds the line and puts the filter's time constant at 1.2 us. Figure at
ff_cold: -20.11 ps before and -19.08 ps after, with a VREF kick of
0.011 mV, on a copy that also held the comparator tail of
``supply_current_crossing.rst`` attempt 2 and the clamp offset of
``startup_crossing.rst`` attempt 2 (scratch run of the burst deck at
ff_cold, and ``signoff sim`` of the burst bench at ff_cold, extracted core,
2026-12-23). With 8 pF instead of 6 pF it read -18.47 ps on the scratch
deck. With the pull-up's bias of ``baseline_spread.rst`` attempt 6 as well,
the burst bench read -17.15 ps at ff_cold (``signoff sim`` of the burst
bench at ff_cold, extracted core, 2026-12-23). Kept with 6 pF; the
threshold scan now takes 2.6 instead of 2.2 us to settle at ff_cold, and
the README gives the figures of the sign-off run at the four corners.
