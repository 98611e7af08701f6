* Source follower
.subckt follower VDDA VSS OUT FOL VBN IB1 IB0

* lvt follower
* The body is tied to FOL, so the device sits in an isolated p-well (deep n-well to VDDA) and has no body effect.
XMF VDDA OUT FOL FOL sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ wide and short for low VGS, so FOL keeps 0.15 V above VSS with an lvt Mn1

* sink, 15 VBN units at IB code 0
XMS FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 0.15 mA at tt

* extra sink units for the IB code
* The sink follows Mn1's current (15, 20, 25 and 30 units), so the follower's VGS rises with OUT and FOL stays put.
XMS0 FOL G0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 VBN units on IB0
XMS1 FOL G1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 VBN units on IB1

* switch the IB0 group's gates between VBN and VSS
XPI0 IB0N IB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI0 IB0N IB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP0 G0 IB0 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO0 G0 IB0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch the IB1 group's gates between VBN and VSS
XPI1 IB1N IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1 IB1N IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP1 G1 IB1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1 G1 IB1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends follower
