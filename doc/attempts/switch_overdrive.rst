Rf and Cf2 switch overdrive
===========================

The switches are nfet_01v8_lvt devices in the p-well tied to IN, and their
gates are driven straight from the setting pins, so their overdrive is the
supply less IN's rest level less their threshold. IN rests at Mn1's VGS,
which rises by about 45 mV from IB code 0 to code 3. The row asks for at
least 0.25 V at every corner, IB code and crossing.

The row was missed by the first three attempts below and is met by the
fourth. Before it, the lowest figures were 0.205 V at ss_cold with ib = 3
(``signoff run signoff/frontend.toml`` on 2026-12-22) and 0.172 V at fs,
1.62 V, -30 C with ib = 3 (``make crossings`` on 2026-12-22, schematic).

Attempt 1: shorter switches
---------------------------

What changed: the three switches went from L = 0.5 um to 0.15 um, with W
scaled to keep W/L. Figure: 0.101 V at ss_cold with ib = 3, and 0.144 V
with ib = 0 (``signoff sim`` of the dc bench on a scratch copy, 2026-12-22,
schematic). The lvt threshold rises at short lengths. A scratch deck of
single devices at ss_cold, 0.8 V source, 1.62 V gate gave 0.703 V at
L = 0.15 um, 0.592 V at 0.5 um, 0.556 V at 1 um and 0.528 V at 2 um. Not
kept.

Attempt 2: longer switches
--------------------------

What changed: the three switches went to L = 1 um with twice their width,
so their on-resistance stays about where it was. Figure: 0.250 V for the
RF0 switch and 0.247 V for Cf2's at ss_cold with ib = 3, and 0.293 V with
ib = 0 (``signoff sim`` of the dc bench on a scratch copy, 2026-12-22,
schematic). The gain of about 37 mV is a third of what the fs crossing
needs, and the gate area on IN grows fourfold. Not kept.

Attempt 3: Mn1 at half its current density
------------------------------------------

What changed: Mn1 went to 160 um and the multiplier's unit device and its
copies to twice their width, so Mn1 keeps the unit's density, now halved.
Figure: IN fell by 45 mV at ss_cold, and the overdrive rose to 0.267 V with
ib = 3, but FOL fell to 0.159 V at ss_cold, close to the 0.15 V that the
follower sink needs, the bias current fell by 15% for the same resistor,
and gm1 Rf moved from 34.5 (ss_cold) to 38.8 (tt) (``signoff sim`` of the
dc bench on a scratch copy, 2026-12-22, schematic). Not kept alone.

Analysis
--------

The crossings need about 80 mV more at ib = 3. Attempts 2 and 3 together
give about that, but only with a follower that shifts less, so that FOL
keeps its sink in saturation, and with the multiplier's resistor set again
for 10 uA. The unit device's size is also what sets most of the baseline
spread, so the two are to be settled together.

Attempt 4: lvt input device
---------------------------

IN and FOL are tied to each other through the follower, so every millivolt
taken off IN for the switches is taken off FOL, whose sink needs 0.15 V.
FOL had about 50 mV to spare at ss_cold and at ss with low passives. Three
things were changed together:

- Mn1 and every device that copies its density in the bias (the
  multiplier's pair, the VBD, VBPC, clamp and pull-up references) became
  nfet_01v8_lvt at L = 0.25 um, with the same current density as each
  other. IN fell by 69 mV at ss, 72 mV at fs and 98 mV at ff. An lvt Mn1 at
  L = 0.35 um gave 103 mV but left FOL at 0.141 V at ss_cold.
- The follower went from 160 to 320 um at L = 0.15 um, which gives back
  about 25 mV of FOL at every corner. At L = 0.35 um it gave back 35 mV at
  ss but lost 62 mV at ff, where the short device's threshold falls most
  with its drain voltage.
- The Rf switches went to L = 0.6 um and the Cf2 switch to 1 um. At
  L = 1 um for all three the switches' gate area on IN cost 9% of the
  charge gain at ss_cold, and at 0.75 um 4.5%.

The bias start-up device XS2, whose gate is the multiplier's lvt VGS, had
to become lvt as well, because a regular one left the start-up pull-down on
at ff_cold and raised Mn1's current by 29%. Cf went from 188 to 160 fF to
give back the charge gain that the lvt Mn1 and the switches cost.

Figure: 0.265 V for the Rf switches and 0.287 V for Cf2's at fs, 1.62 V,
-30 C with ib = 3, with FOL at 0.157 V at ss_cold and 0.163 V at ss with
low passives (``signoff sim`` of the dc bench on a scratch copy at
ss_cold, ff_cold and the fs_cold, sf_cold, ss_low_passives and
ff_1v62_cold crossings, 2026-12-22, schematic). Kept. The charge gain on
the schematic was 1.70 mV/fC at ss_cold and 1.60 mV/fC at ff with high
passives.
