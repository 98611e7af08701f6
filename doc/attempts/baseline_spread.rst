Baseline spread under mismatch
==============================

The baseline is the VREF at which the discriminator switches with no hit,
found by the pulse bench's threshold scan. Its spread over mismatch sets
how much range the threshold DAC needs. The row asks for a standard
deviation of at most 5 mV over the 20 mismatch samples at tt.

Standing figure: 11.7 mV (``signoff run signoff/frontend.toml`` on
2026-12-22, schematic). The first cut read 10.4 mV, with baselines from
0.245 to 0.278 V (``signoff sim`` of the pulse bench with 20 samples on
2026-12-22, schematic).
