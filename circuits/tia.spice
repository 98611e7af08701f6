* Transimpedance preamplifier

.subckt tia_amp VDDA VSS G OUT IB1 IB0 VBP VBPC VBNC VBPU

* input device
* Mn1 runs at the bias multiplier's current density (6.7 uA/um) and length, so gm1 follows the multiplier's
* res_high_po and the loop gain gm1*Rf is a ratio of two resistors of the same kind (constant-gm bias).
* It is lvt so that IN, where the Rf switches sit, rests about 70 mV lower than with a regular device.
XMn1 D1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 0.4 mA of I1 and I2 at the unit density, L 0.25 where lvt's threshold is near its lowest

* NMOS cascode
XMnc OUT VBNC D1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ I1 at the unit density that VBNC is set for

* I1 load
XMp1 P1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10 VBP units, 0.1 mA
XMp1c OUT VBPC P1 VDDA sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10 um per 10 uA, as VBPC expects

* I2 into the cascode node
* The switched groups are 13 and 27 units rather than 30 and 60, so I1 and I2 are 0.40, 0.53, 0.67 and 0.80 mA.
* The smaller steps keep Mn1's VGS, and with it IN, as low as they can for the Rf switches.
XMp2 D1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 30 units, always on
XMp3 D1 GB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=130 l=1 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06 $ 13 units on IB0
XMp4 D1 GB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=270 l=1 nf=27 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ 27 units on IB1

* switch the group gates between VBP and VDDA
* The bit itself turns the pass device on and the pull-up off, so no inverter is needed, and no switch
* sits in the units' drains where it would load the cascode node.
XMg0 GB0 IB0 VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh0 GB0 IB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1 GB1 IB1 VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1 GB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slew booster
* It is off at rest, with its gate 0.4 V below its source. When a large hit cuts Mn1 off, D1 flies up and this
* device lifts OUT, so that Cf does not drag OUT below its baseline with IN and delay the leading edge.
XMb VDDA D1 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt for enough drive at ss_cold

* Co is the capacitance that OUT already has (cascode drains, follower gate, Cf2 when off). No capacitor is added,
* because the noise is met without one and every femtofarad at OUT costs phase margin at 4.4 kohm.

* pull-up for large hits
* Its gate follows IN through XCpu, so a hit that cuts Mn1 off turns it on and OUT no longer waits for I1
* to slew against Cf. At rest it adds about 150 uA to I1, which keeps TOT growing smoothly from 50 fC
* to 1 pC and the ladder residual at ss_cold under 10 ps on the extracted core.
XMpu OUT PU VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ L 0.25 keeps its DIBL, and with it the gain at ff_cold, in check
XRpu VBPU PU VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 40 ns with XCpu
XCpu PU G sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, 0.85 of IN's step reaches the gate
.ends tia_amp

.subckt tia_feedback VDDA VSS IN OUT RF1 RF0 VCLAMP

* fixed 20 kohm
XR0 OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=41.34 $ 20 kohm at tt with its heads

* switched branches
* The switches are lvt in an isolated p-well tied to IN (deep n-well to VDDA), so they see no body effect.
* Their overdrive is lowest at fs and 1.62 V, cold, with IB code 3, where IN rests highest. Lengths above
* 0.5 um lower the lvt threshold, at the cost of gate capacitance on IN while the switch is on.
XR1 OUT N0 VSS sky130_fd_pr__res_high_po w=0.69 l=41.79 $ 20 kohm branch with its switch
XMs0 N0 RF0 IN IN sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ under 2% of its branch at ss_cold, L 0.6 for 12 mV of threshold
XR2 OUT N1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.28 $ 7.97 kohm branch with its switch
XMs1 N1 RF1 IN IN sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ under 2% of its branch at ss_cold, L 0.6 as XMs0

* feedback capacitors
* Cf is 155 fF rather than 20 to 30 fF. It lowers the noise faster than the slope, so the jitter improves,
* and its zero lifts the 4.4 kohm phase margin. The cost is charge gain, whose margin is smallest at ss_cold
* and at ff with high passives.
XCf OUT IN sky130_fd_pr__cap_mim_m3_1 w=8.43 l=8.43 $ 155 fF, for the charge gain at ff with high passives on the extracted core
XCf2 OUT N2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF
XMs2 N2 RF1B IN IN sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ L 1 for 37 mV of threshold, its gate area is small

* connect Cf2 while RF1 is low
XMi1 RF1B RF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 RF1B RF1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input clamp
* It sits in the switches' p-well, with its gate 0.1 V above IN's rest, and carries a large hit's current
* from the supply once IN has fallen about 0.35 V. TOT then saturates above a few pC while TOA keeps falling.
XMcl VDDA VCLAMP IN IN sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 80 mA at 60 pC with IN near ground
.ends tia_feedback

.subckt tia VDDA VSS IN OUT RF1 RF0 IB1 IB0 VBP VBPC VBNC VBPU VCLAMP
Xamp VDDA VSS IN OUT IB1 IB0 VBP VBPC VBNC VBPU tia_amp
Xfb VDDA VSS IN OUT RF1 RF0 VCLAMP tia_feedback
.ends tia
