Bias rows at the crossings
==========================

Three rows of the bias cell missed at the crossings of
``crossings/crossings.toml`` for the circuit with the multiplier cascodes,
Cf of 155 fF and the DAC. The standing figures below come from ``signoff
sim crossings/crossings.toml dc startup`` at each crossing (extracted core,
2026-12-23).

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure
     - Limit
   * - ``bias_current_dc``, ``bias_current_startup``
     - ff_1v62_hot
     - 100.85 uA, 100.79 uA
     - at most 100 uA
   * - ``startup_10ns``
     - ff_1v62_hot
     - 2.002 us
     - at most 2 us
   * - ``startup_10ns``
     - ff_high_passives
     - 2.134 us
     - at most 2 us
   * - ``bias_supply_sensitivity``
     - ss_low_passives
     - 5.03 %
     - at most 5 %

The attempts were run on scratch decks: the bias cell alone at each corner
and crossing for the currents (its current matched the dc bench within
0.1 uA, 100.85 uA at ff_1v62_hot), and a copy of the startup bench's deck
at the crossing with the 10 ns ramp only, run straight in ngspice with the
same header and the extracted core, for the start-up (1.98 us at
ff_1v62_hot and 2.15 us at ff_high_passives before any change). All were
run on 2026-12-23.

Causes
------

Currents of the cell alone at ff_1v62_hot: the multiplier 48.1 uA, the VBN
branch 12.0, the VBD branch 11.2, the pull-up's bias 11.2, the clamp
reference 6.7, the VBNC stack 6.6, the VBPC stack 4.7 and the always-on
start-up pull-up 0.5 uA. From 1.62 to 1.98 V the VBPC stack rose by
1.1 uA (XN7 in triode under VBPC of 0.17 V), the start-up pull-up by
0.6 uA and the multiplier by 1.1 uA, with every mirror following it. At
ss_low_passives XMC2 also sits at 80 mV of VDS under a VBP of 0.35 V, so
XM2's drain is 23 mV below XM1's at 1.62 V and the multiplier rises by
3%.

After a 10 ns ramp START fell as soon as VBNC reached 0.58 V at
ff_1v62_hot and 0.62 V at ff_high_passives, about half its final value.
The multiplier then pulled the 10 pF VBP line the rest of the way on its
own current, which took 0.5 to 0.8 us, and the bias lines and FOL settled
with the tail of that climb.

Attempt 1: a weak XS2
---------------------

What changed: XS2 from W 2 um, L 0.5 um to W 0.42 um, L 2 um. Figure:
1.64 us at ff_1v62_hot and 1.54 us at ff_high_passives after the 10 ns
ramp. The currents did not change. Kept, and refined in attempt 4.

Attempt 2: the start-up pull-up gated by VBNC, the VBD and VBPC branches halved
--------------------------------------------------------------------------------

What changed, on top of attempt 1: XS4's gate from VSS to VBNC, so the
pull-up is off once running; XN4, XNC4 and XP4 at half their width; XN7,
XP7 and XP8 at half their width. Figure: 92.6 uA at ff_1v62_hot and 3.93%
at ss_low_passives, but 1.84 us at ff_1v62_hot after the 10 ns ramp,
because a pull-up that weakens as VBNC rises lets START fall earlier. The
narrower devices moved VBD by 20 to 27 mV and VBPC by up to 37 mV, since
narrow devices fall in other model bins. With the VBD branch left as it
was and the VBPC stack made of two devices of the former size in series,
the same gated pull-up gave 1.86 us at ff_1v62_hot and 2.25 us at
ff_high_passives. Not kept.

Attempt 3: the pull-up always on again, the VBPC stack in series devices
------------------------------------------------------------------------

What changed, on top of attempt 1: XN7, XP7 and XP8 each two devices of
the former size in series, which halves the VBPC stack's current and keeps
VBPC within 18 mV of its former value. Figure: 98.4 uA at ff_1v62_hot,
4.53% at ss_low_passives, and 1.67 us and 1.27 us after the 10 ns ramp at
ff_1v62_hot and ff_high_passives. Every row met, with 0.47% left on the
supply sensitivity. XMC1 and XMC2 at L 0.5 and 0.7 um instead of 0.35 um,
tried on this copy to lift XMC2 out of triode at ss_low_passives, gave
4.64% and 4.90%, because XMC2's saturation is set by VBP against VBNC
less its threshold, which a longer device does not help. Kept, and refined
in attempt 4.

Attempt 4: a smaller always-on pull-up
--------------------------------------

What changed, on top of attempt 3: the always-on pull-up is four devices
of W 0.42 um, L 8 um in series instead of two (0.19 to 0.25 uA at 1.62 V),
and XS2 is L 4 um instead of 2 um, so that it trips at the same VBNC
(0.65 to 0.76 V at 1.62 V, 0.77 to 0.88 V at 1.98 V, from a DC sweep of
the four start-up devices at each corner). On the scratch decks: 98.1 uA
at ff_1v62_hot, 4.12% at ss_low_passives, and 1.65 us and 1.31 us after
the 10 ns ramp at ff_1v62_hot and ff_high_passives. Kept.

Standing figures
----------------

The kept circuit of attempt 4 meets every row of the dc and startup
benches at the eight crossings (``signoff sim crossings/crossings.toml dc
startup --corner ...``, extracted core, 2026-12-23) and at the four corners
(``signoff sim signoff/frontend.toml``, the same day).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Worst at the four corners
     - Limit
   * - ``bias_current_dc``
     - 98.13 uA (ff_1v62_hot)
     - 81.53 uA (ff_cold)
     - at most 100 uA
   * - ``bias_current_startup``
     - 98.09 uA (ff_1v62_hot)
     - 81.51 uA (ff_cold)
     - at most 100 uA
   * - ``bias_supply_sensitivity``
     - 4.13 % (ss_low_passives)
     - 3.29 % (ff_cold)
     - at most 5 %
   * - ``startup_10ns``
     - 1.640 us (ff_1v62_hot), 1.324 us (ff_high_passives)
     - 1.615 us (ss_cold)
     - at most 2 us
   * - ``startup_1us``
     - 1.377 us (ff_1v62_hot)
     - 1.265 us (ss_cold)
     - at most 2 us

With the planted start-up fault applied to the kept circuit (XS1's gate on
VSS, the patch brought to the new line numbers), VBP stayed at VDDA and
FOL was still 0.29 V from its operating point 14 us after a 10 us ramp, so
the ``startup`` row would read the whole window (scratch copy of the
startup deck at tt, 2026-12-23). The fault was not run through signoff.
