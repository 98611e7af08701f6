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
