* Constant-gm bias
.subckt bias VDDA VSS VBP VBPC VBNC VBN VBD VCLAMP VBPU

* beta multiplier, K = 4, 20 uA per branch at tt
* XM1 is two units, because with one the mismatch of XM1 and XM2 moved Mn1's current by about 20 % (sigma).
XM1 ND1 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2 units at 6.7 uA/um and L of Mn1, lvt as Mn1
XM2 ND2 NG NR VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ K = 4 units

* multiplier cascodes
* XM2's drain was VBP, which follows VDDA, while XM1's was its own gate, and the DIBL of L 0.25 moved the
* reference by 23 % from 1.62 to 1.98 V. Both drains now sit one cascode VGS below VBNC, within 10 mV.
XMC1 NG VBNC ND1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA/um, the density of the TIA cascode, so ND1 is 0.24 V at ss_cold
XMC2 VBP VBNC ND2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMC1, 0.14 V left for it under VBP at ss_cold and 1.62 V
* Mn1 runs at XM1's current density and length, so gm1 follows this resistor and gm1*Rf is a ratio of two res_high_po.
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.39 $ 3.3 kohm for 20 uA at tt
XP1 NG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 VBP units

* VBP diode, two VBP units in the multiplier's own branch
* VBP is the multiplier's own diode. A separate diode fed by a copy of XM1 added that copy's mismatch to I1 and I2.
XP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VBP unit
XP9 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VBP unit

* start-up
* XS3, XS4, XS6 and XS7 are always on and hold START high while the loop is dead, so XS1 pulls VBP down.
* Once VBNC rises, XS2 pulls START to VSS and cuts XS1 off. XS2 watches VBNC, not NG, because with the
* cascodes off NG can float high on XP1's leakage while no current flows.
* A strong XS2 let go of START with VBNC at half its final value, and the multiplier then pulled the
* 10 pF VBP line the rest of the way on its own, which took 2.0 to 2.2 us at ff and 1.62 V. XS2 is weak,
* so START holds until VBNC is within about 0.2 V of its lowest final value (0.96 V, ff with high passives).
XS4 NU VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, four in series, 0.19 to 0.25 uA at 1.62 V
XS6 NV VSS NU VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the pull-up's current flows through XS2 once running and rises with VDDA, so it is kept small
XS7 NS VSS NV VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 8 each, because a longer pfet fails the model's check at ss
XS3 START VSS NS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ last of the four
XS2 START VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips at VBNC 0.65 to 0.76 V (0.77 to 0.88 V at 1.98 V), START under 50 mV once running
XS1 VBP START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBP down while START is high

* VBN diode
XP3 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VBP unit, 10 uA
XN3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit

* VBD diode
* A short lvt copy of XM1 here moved VBD by 7 % over the supply range, so the copy is a cascoded VBN unit.
XN4 NDB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, 10 uA
XNC4 VBD VBNC NDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at the density of XMC1
XP4 VBD VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VBD unit, same as VBP

* VBNC stack at 5 uA
* XN6 sits in triode and sets the 0.2 to 0.35 V that Mn1's drain will see under the cascode.
XP5 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half VBP unit, 5 uA
XN5 VBNC VBNC NX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode replica at 5 uA/um
XN6 NX VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.3 V at tt, 0.24 V at ss_cold

* VBPC stack at 2.5 uA
* XP8 sits in triode and sets the VSD that every VBP unit keeps under its cascode.
* VBPC is 0.13 to 0.17 V at 1.62 V with low passives, so XN7 is in triode there and its current rose 23 %
* up to 1.98 V. Each device is now two of the former size in series, which halves the current and that
* rise and keeps VBPC within 20 mV of its former value.
XN7 VBPC VBN NZ VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a VBN unit, L 1 for less DIBL than an L 0.25 copy of XM1
XN7B NZ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with XN7, 2.5 uA
XP7 NQ VBPC NY VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica, 10 um per 10 uA, two in series
XP7B VBPC VBPC NQ VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ in series with XP7
XP8 NW VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.32 V at tt, 0.22 V at ss_cold, two in series
XP8B NY VBPC NW VDDA sky130_fd_pr__pfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ in series with XP8

* clamp gate, Mn1's rest voltage plus 0.1 V
* The step is a multiplier current through the multiplier's own kind of resistor, so it holds over corners.
XP10 VCLAMP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half VBP unit, 5 uA, for the bias cell's current row
* 0.15 V let the clamp leak about 1 uA into IN at ff, 1.62 V, 60 C, and FOL then waited for VCLAMPF's
* filter at start-up.
XRC VCLAMP NT VSS sky130_fd_pr__res_high_po w=1.41 l=82.7 $ 20 kohm, 0.1 V at 5 uA
XN10 NT NT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.25 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of XM1's unit, Mn1's VGS at IB code 0

* pull-up bias
* XN11 copies the VBN diode rather than XM1. A 0.375 um2 lvt copy of XM1 moved the pull-up's 150 uA,
* and with it Mn1's VGS; with this copy the baseline spread at tt read 4.1 mV, against 7.2 mV before.
XN11 NDU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, 10 uA
XNC11 VBPU VBNC NDU VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, so the rest current of the pull-up does not follow VDDA
XP11 VBPU VBPU VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a fifteenth of the pull-up, 150 uA in it at rest

* second pull-up on START
* XS3 and XS4 alone let START sag to a few hundred millivolts while NG creeps up, and XS1 then drains the
* 13 pF VBP line so slowly that the multiplier idles near zero current for most of a microsecond.
* With its gate on VSS, XS5 drew 1 to 3 uA through XS2 once running, a third of the bias current's rise
* from 1.62 to 1.98 V. Its gate is on VBNC, so it is on while the bias is dead and off once VBNC is up.
XS5 START VBNC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.03 uA once running, L 2 for start-up within 1.7 us at ss_cold
.ends bias
