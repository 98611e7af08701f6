Rf and Cf2 switch overdrive
===========================

The switches are nfet_01v8_lvt devices in the p-well tied to IN, and their
gates are driven straight from the setting pins, so their overdrive is the
supply less IN's rest level less their threshold. IN rests at Mn1's VGS,
which rises by about 45 mV from IB code 0 to code 3. The row asks for at
least 0.25 V at every corner, IB code and crossing.

Standing figure: 0.213 V at ss_cold with ib = 3 (``signoff run
signoff/frontend.toml`` on 2026-12-22, schematic). At the crossings the
lowest is 0.172 V at fs, 1.62 V, -30 C with ib = 3, and at ib = 0 it is
0.217 V there and 0.232 V with ss transistors and low passives (``make
crossings`` on 2026-12-22, schematic).

Attempt 1: shorter switches
---------------------------

What changed: the three switches went from L = 0.5 um to 0.15 um, with W
scaled to keep W/L. Figure: 0.101 V at ss_cold with ib = 3, and 0.144 V
with ib = 0 (``signoff sim`` of the dc bench on a scratch copy, 2026-12-22,
schematic). The lvt threshold rises at short lengths. A scratch deck of
single devices at ss_cold, 0.8 V source, 1.62 V gate gave 0.703 V at
L = 0.15 um, 0.592 V at 0.5 um, 0.556 V at 1 um and 0.528 V at 2 um. Not
kept.
