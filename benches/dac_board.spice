* Test board of the threshold DAC

* code pattern generator: the bits of the code at CODE (in volts, one per
* step), every bit inverted as FLIP goes from 0 to 1, each bit from the
* board's rail through 1 kohm
* A DC sweep of CODE steps through the codes, and a 1 ns ramp of FLIP moves
* every bit at once with a real edge (0 to 1023, or the carry 511 to 512).
* Adding a quarter step keeps each floor away from its jump.
.subckt dac_bits D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CODE FLIP
Bd9 d9_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 512) - 2 * floor((V(CODE) + 0.25) / 1024) - V(FLIP))
Bd8 d8_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 256) - 2 * floor((V(CODE) + 0.25) / 512) - V(FLIP))
Bd7 d7_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 128) - 2 * floor((V(CODE) + 0.25) / 256) - V(FLIP))
Bd6 d6_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 64) - 2 * floor((V(CODE) + 0.25) / 128) - V(FLIP))
Bd5 d5_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 32) - 2 * floor((V(CODE) + 0.25) / 64) - V(FLIP))
Bd4 d4_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 16) - 2 * floor((V(CODE) + 0.25) / 32) - V(FLIP))
Bd3 d3_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 8) - 2 * floor((V(CODE) + 0.25) / 16) - V(FLIP))
Bd2 d2_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 4) - 2 * floor((V(CODE) + 0.25) / 8) - V(FLIP))
Bd1 d1_drive 0 V = {vdd} * abs(floor((V(CODE) + 0.25) / 2) - 2 * floor((V(CODE) + 0.25) / 4) - V(FLIP))
Bd0 d0_drive 0 V = {vdd} * abs(floor(V(CODE) + 0.25) - 2 * floor((V(CODE) + 0.25) / 2) - V(FLIP))
Rd9 d9_drive D9 1k
Rd8 d8_drive D8 1k
Rd7 d7_drive D7 1k
Rd6 d6_drive D6 1k
Rd5 d5_drive D5 1k
Rd4 d4_drive D4 1k
Rd3 d3_drive D3 1k
Rd2 d2_drive D2 1k
Rd1 d1_drive D1 1k
Rd0 d0_drive D0 1k
.ends dac_bits
