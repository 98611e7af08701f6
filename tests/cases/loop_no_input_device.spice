* Core with the input device's source on the wrong net
.subckt frontend VDDA VSS IN OUT VBNC
XMn1 D1 IN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=1 as=1 pd=9 ps=9
XMnc OUT VBNC D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=1 as=1 pd=5 ps=5
.ends frontend
