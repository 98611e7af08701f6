Ladder residual
===============

The model bench fits TOA on TOT with a cubic over the Landau sample, with
both interpolated between the 20 charges of the ladder, and the row allows
10 ps rms at every corner.

Standing figure: 11.0 ps at ss_cold on the extracted core of the earlier
circuit, with a regular Mn1 (``signoff run signoff/frontend.toml`` on
2026-12-22). The figure of the present circuit is in the README's table.

Once Mn1 became lvt (see switch_overdrive.rst) the residual at ss_cold was
11.6 ps on the schematic. TOA rose by 66 ps from 852 fC to 3.5 pC, and
splitting the sample into charge bands showed that the 292 draws between
100 fC and 1 pC gave more than half of the mean square, with a mean error of
-48 ps. There TOT grew by only 0.6 ns while TOA fell by 110 ps, and a cubic
over a TOT range that reaches 19.7 ns cannot follow that knee.

Every attempt below is a ``signoff sim`` of the model bench at ss_cold on a
scratch copy of the circuits, 2026-12-22, schematic.

Attempt 1: stronger lift device
-------------------------------

What changed: XMb from 5 to 15 um. Figure: 11.9 ps. Not kept.

Attempt 2: larger pull-up coupling capacitor
--------------------------------------------

What changed: XCpu from 150 to 250 fF. Figure: 11.9 ps. The rise of TOA
above 852 fC fell to 8 ps, so the late edges were no longer the cause, but
the knee between 100 fC and 1 pC stayed. Not kept.

Attempt 3: higher clamp gate
----------------------------

What changed: the clamp's gate from 0.15 to 0.20 V above Mn1's rest VGS.
Figure: 11.7 ps. Not kept.

Attempt 4: wider pull-up
------------------------

What changed: XMpu from 120 to 200 um, which also raised its rest current
from about 60 to 100 uA. Figure: 9.8 ps at ss_cold and 5.0 ps at tt. With
the replica scaled so that the rest current stayed at 60 uA the figure was
12.3 ps, so the rest current and not the width was what helped. Not kept.

Attempt 5: more rest current in the pull-up
-------------------------------------------

What changed: the pull-up's replica XP11 from 20 to 12 um, 100 uA at rest.
Figure: 9.5 ps at ss_cold and 8.3 ps at ss_hot. Then XP11 at 8 um, 150 uA at
rest: 7.7 ps at ss_cold and 2.9 ps at ff_cold, with the switch overdrive at
0.258 V at fs, 1.62 V, -30 C with ib 3, the output noise at ss_hot at
0.557 mV and the 4.4 kohm phase margin at ff_cold at 79 degrees. Kept.
