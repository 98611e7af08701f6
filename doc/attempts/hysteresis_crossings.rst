Hysteresis code 3 at the crossings
==================================

The hysteresis is a switched share of a VBD unit, steered into one of the
stage 3 loads by the decision. Referred to the input, it is the share's
current times the stage 3 load, divided by the gain of stages 1 and 2. The
rows ask for at most 0.15 mV at code 0, 0.15 to 1 mV at codes 1 and 2 and
0.5 to 1 mV at code 3, at the four corners and at every crossing of
``crossings/crossings.toml``.

Standing figure: code 3 read 1.245 mV at ff_1v62_hot and 0.478 mV at
ss_1v98_cold (``make crossings`` on 2026-12-22, schematic). The other six
crossings gave 0.62 to 0.99 mV, and the four corners 0.61 to 0.85 mV.

How it moves
------------

The crossing table shows that the supply, not the temperature, sets the
direction. Both ff crossings at 1.62 V are high (1.245 mV hot, 0.986 mV
cold) while ff_cold at 1.98 V read 0.61 mV, and both ss crossings at
1.98 V are low (0.478 and 0.618 mV). The tails of stages 1 and 2 are
VBD units at L = 1 um with their drains near 1 V below the supply, so
their current, and the gain with it, rises with the supply. The shares
were 2 um long and follow the supply less. The input-referred hysteresis
goes as the share over the square of the tail current, so it falls as the
supply rises. This reading comes from the table and the device lengths.
No run isolates the supply term.

Attempt 1: shares at L = 1.25 um
--------------------------------

What changed: the three shares XMh0, XMh1 and XMh2 went from w = 1.68 um,
L = 2 um to L = 1.25 um, closer to the tails' length. This came together
with the larger first pair of ``baseline_spread.rst``, which had lowered
every code by about a third at tt. Figure at hys = 3: 1.083 mV at
ff_1v62_hot, 0.584 mV at ss_1v98_cold and 0.807 mV at tt (``signoff sim
crossings/crossings.toml pulse --corner ff_1v62_hot,ss_1v98_cold
--samples 0 --at hys=0,1,2,3`` and ``signoff sim signoff/frontend.toml
pulse --corner tt --samples 0 --at hys=0,1,2,3``, 2026-12-22, schematic).
The ratio of the two crossings fell from 2.6 to 1.86, and the 0.5 to 1 mV
window allows 2. Too high at ff_1v62_hot, not kept.

Attempt 2: shares at L = 1.4 um
-------------------------------

What changed: the shares went to L = 1.4 um, which scales every code by
about 0.88 and centres code 3 in the window. The same commands on
2026-12-22 (schematic) gave:

================ ======= ======= ======= =======
Condition        Code 0  Code 1  Code 2  Code 3
================ ======= ======= ======= =======
tt               0.032   0.267   0.468   0.708
ss_cold          0.071   0.285   0.473   0.690
ss_hot           0.056   0.314   0.546   0.810
ff_cold          0.010   0.209   0.388   0.601
ff_1v62_hot      0.039   0.341   0.626   0.943
ss_1v98_cold     0.038   0.203   0.345   0.520
================ ======= ======= ======= =======

Every code is within its row at the four corners and at both crossings.
The corners come from ``signoff sim signoff/frontend.toml pulse --corner
tt,ss_cold,ss_hot,ff_cold --samples 0``. Code 3 keeps 4 % of margin at
ss_1v98_cold and 6 % at ff_1v62_hot. Kept.

At the other crossings, ``signoff sim crossings/crossings.toml pulse
--samples 0 --at hys=0,3`` on the same day gave code 3 from 0.653 mV
(ss_1v98_hot) to 0.767 mV (ff_1v62_cold), and code 0 at most 0.071 mV.
A share at the tails' own length of 1 um, which should follow the supply
better still, has not been run.
