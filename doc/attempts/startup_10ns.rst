Start-up after a 10 ns ramp
===========================

The startup bench ramps the supplies in 10 ns and in 1 us, and FOL must be
within 1 mV of its final value 2 us after the ramp starts.

Standing figure before the attempt: 2.22 us at ss_hot and 2.02 us at
ss_cold on the first extracted core (``signoff run
signoff/frontend.toml`` on 2026-12-22), and 2.50 us at ss_hot once Mn1 was
lvt (``signoff sim`` of the startup bench, extracted core, 2026-12-22).

During a fast ramp the VBP line, 10 pF and the gates of I1 and I2, is
dragged up to VDDA with the supply. START only rose to a few hundred
millivolts, because its weak pull-up fought XS2 while NG crept up, so XS1
pulled the line down slowly and the multiplier idled near zero current for
up to a microsecond. After that the slowest line for FOL was VBNF, which
starts at VSS and reaches its 0.8 V only through its filter resistor.

Attempt 1: second start-up pull-up and a lift on VBNF
-----------------------------------------------------

What changed: XS5 in the bias, a second weak pull-up on START with eight
times the W/L of XS3 and XS4 in series; XSN in the core, an nfet from VDDA
to VBNF gated by the unfiltered VBPC, which lifts VBNF while the bias is
dead and is off once VBPC settles; the VBNF resistor from 200 to 170 kohm.
Figure: 1.37 us at ss_hot and 1.01 us at ss_cold after a 10 ns ramp, and
1.25 and 1.05 us after a 1 us ramp (``signoff sim`` of the startup bench,
extracted core, 2026-12-22). The planted start-up fault still fails the
row. Kept. VBNF later went to 85 kohm with 2 pF for the burst bench, which
keeps its time constant; the sign-off run in the README gives the figures
of the final circuit.

An nfet from VBPF to VSS gated by VBPC started the bias in 1.2 to 1.5 us,
but it is a second start-up path, and the planted fault passed with it. It
was not used.
