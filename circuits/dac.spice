* 10-bit threshold DAC
* The string sits in a divider of res_high_po from VDDA to VSS, so its bottom and its span are fixed
* shares of VDDA and follow neither the process nor the temperature of the resistors. A span set by a
* bias current times the string would move 0.69 to 1.18 times over the crossings while the FOL
* baseline does not. The window scales with VDDA/1.8 instead, so its bottom is highest at 1.98 V and
* its top lowest at 1.62 V, and the shares put both ends outside the baseline's range there
* (bottom under 0.147 V, top over 0.355 V, step under 0.4 mV with the units' mismatch).
* The divider is 350 kohm, 5.1 uA and 9.3 uW at tt.
.subckt dac VDDA VSS OUT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* bit complements
XP9 D9B D9 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 D9B D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 D8B D8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 D8B D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 D7B D7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 D7B D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 D6B D6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 D6B D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 D5B D5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 D5B D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 D4B D4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 D4B D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 D3B D3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 D2B D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 D1B D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 D0B D0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0 D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bottom of the divider, one end device
* The end devices are long and 2 um wide to keep their area small, so almost all of their resistance
* is body, while almost half of a unit's is contact head. The two kinds differ only in the body's
* 0.05 %/K, which moves the span by about 1 % between -30 and 60 C.
XRB VSS BOTTOM VSS sky130_fd_pr__res_high_po w=2 l=116.4 $ 19.1 kohm, 0.3 of the string, puts the bottom at 0.0545 of VDDA

* string of 1024 units and its switch tree, code 0 at BOTTOM
Xstring BOTTOM TOP OUT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level10

* top of the divider, end devices as at the bottom
XRT1 TOP T1 VSS sky130_fd_pr__res_high_po w=2 l=116.4 $ 14 end devices, so the span is 0.182 of VDDA and a step 0.178 mV per volt of VDDA
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT7 T6 T7 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT8 T7 T8 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT9 T8 T9 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT10 T9 T10 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT11 T10 T11 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT12 T11 T12 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT13 T12 T13 VSS sky130_fd_pr__res_high_po w=2 l=116.4
XRT14 T13 VDDA VSS sky130_fd_pr__res_high_po w=2 l=116.4
.ends dac

* one unit a side, bit 0 picks the lower or upper tap
.subckt dac_level1 LOW HIGH OUT D0 D0B VSS
XRL LOW MID VSS sky130_fd_pr__res_high_po w=12 l=1 $ 62 ohm, wide for a low tap resistance, 12 um2 for 0.75 % matching
XRH MID HIGH VSS sky130_fd_pr__res_high_po w=12 l=1 $ unit
XSL OUT D0B LOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm on, 10 in series beside the filter's 200 kohm
XSH OUT D0 MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taps stay under 0.5 V, so an NMOS with its gate at VDDA is on, 0.30 V over threshold at fs, 1.62 V, -30 C
.ends dac_level1

* each level: two halves in series, the next bit picks the half
.subckt dac_level2 LOW HIGH OUT D1 D0 D1B D0B VSS
XL LOW MID OL D0 D0B VSS dac_level1
XH MID HIGH OH D0 D0B VSS dac_level1
XSL OUT D1B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D1 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level2

.subckt dac_level3 LOW HIGH OUT D2 D1 D0 D2B D1B D0B VSS
XL LOW MID OL D1 D0 D1B D0B VSS dac_level2
XH MID HIGH OH D1 D0 D1B D0B VSS dac_level2
XSL OUT D2B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D2 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level3

.subckt dac_level4 LOW HIGH OUT D3 D2 D1 D0 D3B D2B D1B D0B VSS
XL LOW MID OL D2 D1 D0 D2B D1B D0B VSS dac_level3
XH MID HIGH OH D2 D1 D0 D2B D1B D0B VSS dac_level3
XSL OUT D3B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D3 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level4

.subckt dac_level5 LOW HIGH OUT D4 D3 D2 D1 D0 D4B D3B D2B D1B D0B VSS
XL LOW MID OL D3 D2 D1 D0 D3B D2B D1B D0B VSS dac_level4
XH MID HIGH OH D3 D2 D1 D0 D3B D2B D1B D0B VSS dac_level4
XSL OUT D4B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D4 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level5

.subckt dac_level6 LOW HIGH OUT D5 D4 D3 D2 D1 D0 D5B D4B D3B D2B D1B D0B VSS
XL LOW MID OL D4 D3 D2 D1 D0 D4B D3B D2B D1B D0B VSS dac_level5
XH MID HIGH OH D4 D3 D2 D1 D0 D4B D3B D2B D1B D0B VSS dac_level5
XSL OUT D5B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D5 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level6

.subckt dac_level7 LOW HIGH OUT D6 D5 D4 D3 D2 D1 D0 D6B D5B D4B D3B D2B D1B D0B VSS
XL LOW MID OL D5 D4 D3 D2 D1 D0 D5B D4B D3B D2B D1B D0B VSS dac_level6
XH MID HIGH OH D5 D4 D3 D2 D1 D0 D5B D4B D3B D2B D1B D0B VSS dac_level6
XSL OUT D6B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D6 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level7

.subckt dac_level8 LOW HIGH OUT D7 D6 D5 D4 D3 D2 D1 D0 D7B D6B D5B D4B D3B D2B D1B D0B VSS
XL LOW MID OL D6 D5 D4 D3 D2 D1 D0 D6B D5B D4B D3B D2B D1B D0B VSS dac_level7
XH MID HIGH OH D6 D5 D4 D3 D2 D1 D0 D6B D5B D4B D3B D2B D1B D0B VSS dac_level7
XSL OUT D7B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D7 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level8

.subckt dac_level9 LOW HIGH OUT D8 D7 D6 D5 D4 D3 D2 D1 D0 D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS
XL LOW MID OL D7 D6 D5 D4 D3 D2 D1 D0 D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level8
XH MID HIGH OH D7 D6 D5 D4 D3 D2 D1 D0 D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level8
XSL OUT D8B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D8 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level9

.subckt dac_level10 LOW HIGH OUT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS
XL LOW MID OL D8 D7 D6 D5 D4 D3 D2 D1 D0 D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level9
XH MID HIGH OH D8 D7 D6 D5 D4 D3 D2 D1 D0 D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level9
XSL OUT D9B OL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D9 OH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level10
