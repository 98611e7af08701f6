* Flat core as an extraction gives it, Mn1 in two fingers
.subckt core VDDA VSS IN OUT VBNC
X0 xtia_xamp_D1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=9 ps=9 w=4 l=0.35
X1 xtia_xamp_D1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=9 ps=9 w=4 l=0.35
X2 OUT VBNC xtia_xamp_D1 VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=5 ps=5 w=2 l=0.35
X3 VDDA OUT IN IN sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=9 ps=9 w=4 l=0.15
X4 xtia_xfb_N0 IN OUT VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=5 ps=5 w=1 l=0.15
X5 OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=42.15
C0 IN VSS 21.3f
C1 xtia_xamp_D1 IN 1.7f
.ends core

.subckt frontend VDDA VSS IN OUT VBNC
Xcore VDDA VSS IN OUT VBNC core
.ends frontend
