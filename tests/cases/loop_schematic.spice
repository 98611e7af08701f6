* Small front end in the core's hierarchy, for the gate split
.subckt amp VDDA VSS G OUT VBNC
XMn1 D1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1 as=1 pd=9 ps=9 $ input device
XMnc OUT VBNC D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=1 as=1 pd=5 ps=5
Cw_d1 D1 VSS 5f
.ends amp

.subckt feedback VDDA VSS IN OUT
XR0 OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=42.15
XMlim VDDA OUT IN IN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1 as=1 pd=9 ps=9
.ends feedback

.subckt core VDDA VSS IN OUT VBNC
Xamp VDDA VSS IN OUT VBNC amp
Xfb VDDA VSS IN OUT feedback
Cw_in IN VSS 20f
.ends core

.subckt frontend VDDA VSS IN OUT VBNC
Xcore VDDA VSS IN OUT VBNC core
Cw_out OUT VSS 10f
.ends frontend
