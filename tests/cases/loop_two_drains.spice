* Two input devices on IN with cascodes on different drains
.subckt frontend VDDA VSS IN OUT VBNC
XMa DA IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1 as=1 pd=9 ps=9
XMb DB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1 as=1 pd=9 ps=9
XMca OUT VBNC DA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=1 as=1 pd=5 ps=5
XMcb OUT VBNC DB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=1 as=1 pd=5 ps=5
.ends frontend
