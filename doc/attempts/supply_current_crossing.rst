Loop bench supply current at ff, 1.62 V, 60 C
=============================================

Every bench's supply current must lie between its row's limits; the loop
bench's row asks for at most 1.5 mA. It is highest at the ff_1v62_hot
crossing of ``crossings/crossings.toml`` (ff transistors, 1.62 V, 60 C, low
passives), where the bias currents follow the low res_high_po.

Standing figure before the attempts: 1.549 mA (``make crossings`` on
2026-12-22, extracted core). The pull-up's rest current had gone from 60 to
150 uA for the ladder residual.

Where the current goes
----------------------

Currents read from a scratch operating point of the loop bench's deck at
the crossing (extracted core, 2026-12-23): Mn1 0.637 mA (I1 0.110, I2 0.343
and the pull-up 0.183 mA), the follower's sink 0.155 mA, the
discriminator's four tails 0.131 mA each plus the keep-alive currents, and
about 0.1 mA in the bias cell. Mn1 and the sink set the gain, the noise and
the large-hit behaviour; the comparator's tail, the fourth of the
discriminator's tails, only steers its two mirrors.

Attempt 1: the comparator tail from 12 to 8 VBD units
-----------------------------------------------------

What changed: XMtc from 120 um to 80 um (8 units). Figure: 1.484 mA
(scratch run of the loop deck at the crossing, extracted core, 2026-12-23).
The ladder residual at ss_cold read 9.17 ps, against 9.02 ps with 12 units
(``signoff sim`` of the model bench at ss_cold on scratch copies that also
hold the changes of ``startup_crossing.rst``, ``burst_toa_shift.rst``
attempt 6 and ``baseline_spread.rst`` attempt 6, extracted core,
2026-12-23). Not kept: 16 uA of margin.

Attempt 2: the comparator tail from 12 to 6 VBD units
-----------------------------------------------------

What changed: XMtc to 60 um (6 units, 60 uA at tt). Figure: 1.451 mA on
the same scratch deck, and 1.436 mA with the other changes named above
(``signoff sim crossings/crossings.toml startup loop --corner ff_1v62_hot``,
extracted core, 2026-12-23). With the tail alone changed, the 15 fC jitter
estimate at tt stayed at 27.6 ps and TOA at 6 fC went from 2.29 to
2.36 ns (scratch runs of the jitter and pulse decks at tt, extracted core,
2026-12-23). With the other changes too, the hysteresis codes at tt read
0.033, 0.263, 0.469 and 0.703 mV (``signoff sim`` of the pulse bench at
tt, extracted core, 2026-12-23). The ladder residual at
ss_cold read 9.23 ps, 0.2 ps above the 12-unit tail. Kept.

Standing figure: 1.436 mA at ff_1v62_hot, the highest of the eight
crossings, and 0.768 to 1.368 mA at the four corners (``make crossings``
and ``signoff run signoff/frontend.toml`` on 2026-12-23, extracted core).
The row is met.
