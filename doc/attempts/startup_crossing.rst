Start-up at ff, 1.62 V, 60 C
============================

The startup bench ramps the supplies in 10 ns and in 1 us, and FOL must be
within 1 mV of its final value 2 us after the ramp starts, at every corner
and crossing.

Standing figure before the attempts: 2.44 us after the 10 ns ramp and
2.17 us after the 1 us ramp at the ff_1v62_hot crossing (``make
crossings`` on 2026-12-22, extracted core). The four corners read 1.03 to
1.66 us.

Cause
-----

At that crossing the input clamp, an lvt device from VDDA to IN whose gate
sat 0.15 V above a copy of Mn1's rest VGS, leaked about 1 uA into IN at
rest, and OUT rested 5.8 mV below IN (dc bench at the crossing,
2026-12-22). FOL therefore followed VCLAMPF, which the bias charges with
5 uA through its 5 pF filter, and settled only when that line had.

Attempt 1: a larger clamp offset
--------------------------------

What changed: XRC from 30 to 40 kohm, an offset of 0.2 V. Figure: 3.28 us
after the 10 ns ramp (scratch run of the startup deck at the crossing,
extracted core, 2026-12-23). The larger offset leaks more, not less. Not
kept.

Attempt 2: a smaller clamp offset
---------------------------------

What changed: XRC from 30 to 20 kohm, an offset of 0.1 V, so the clamp
conducts once IN has fallen about 0.35 V instead of 0.3 V. Figure: 1.73 us
after the 10 ns ramp on the same scratch deck, and 1.69 us and 1.45 us
after the 10 ns and 1 us ramps with the changes of
``supply_current_crossing.rst`` attempt 2, ``burst_toa_shift.rst``
attempt 6 and ``baseline_spread.rst`` attempt 6 (``signoff sim
crossings/crossings.toml startup loop --corner ff_1v62_hot``, extracted
core, 2026-12-23). A 0.075 V offset (XRC 15 kohm) gave 1.54 us on the
scratch deck and was not run on the other benches; the smaller step from
0.15 V was taken, because the clamp's offset also sets where large hits
start to be held. Kept.

Standing figure: 1.691 and 1.451 us at ff_1v62_hot, and 1.70 us after the
10 ns ramp at ff_high_passives, the slowest of the eight crossings
(``make crossings`` on 2026-12-23, extracted core); 0.77 to 1.43 us at the
four corners (``signoff run signoff/frontend.toml`` of the same day). The
rows are met. The bias cell's current in the same bench reads 98.6 uA at
ff_1v62_hot, against its 100 uA row.
