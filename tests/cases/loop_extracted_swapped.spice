* Flat core as an extraction gives it, with fingers listed either way round
.subckt core VDDA VSS IN OUT VBNC VBPU
X0 xtia_xamp_D1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=9 ps=9 w=4 l=0.35
X1 VSS IN xtia_xamp_D1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=9 ps=9 w=4 l=0.35
X2 xtia_xamp_D1 VBNC OUT VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=5 ps=5 w=2 l=0.35
X3 VDDA xtia_xamp_PU OUT VDDA sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=9 ps=9 w=10 l=0.25
X4 xtia_xamp_PU IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
X5 xtia_xamp_PU VBPU VSS sky130_fd_pr__res_high_po w=0.35 l=200
X6 IN VDDA sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X7 OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=41.34
.ends core

.subckt frontend VDDA VSS IN OUT VBNC VBPU
Xcore VDDA VSS IN OUT VBNC VBPU core
.ends frontend
