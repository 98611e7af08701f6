* Bias-line filters of the core
.subckt bias_filters VDDA VSS VBP VBPC VBNC VBN VCLAMP VBPF VBPCF VBNCF VBNF VCLAMPF

* low-pass filters
* Each capacitor is a MOS gate to the rail that its line refers to, so supply steps do not reach the gates.
* Counted with the gates that it feeds, each filter has its corner under 1 MHz and settles in under 0.35 us.
* VBP carries 10 pF, because a large hit kicks it through the I2 sources' gate-drain overlap, and a
* 3 pF line still held a shift 25 ns later that moved the next small hit's TOA by 50 ps.
XRP VBP VBPF VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 18 kohm, 0.22 us with the gates, 0.26 us at IB code 3
XCP VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1 pF each, inverted at VSG 1.2 V
XCP2 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP3 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP4 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP5 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP6 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP7 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP8 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP9 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCP10 VDDA VBPF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58
XRPC VBPC VBPCF VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
XCPC VDDA VBPCF VDDA VDDA sky130_fd_pr__pfet_01v8 w=13 l=12 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1 pF, inverted at VSG 1.4 V
XRNC VBNC VBNCF VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
XCNC VSS VBNCF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, inverted at VGS 1.1 V
XRN VBN VBNF VSS sky130_fd_pr__res_high_po w=0.35 l=85 $ 85 kohm, about 0.9 MHz with 2 pF and the gates at ff_cold
* The follower sink's gates kick VBNF during a large hit. Twice the capacitance at half the resistance keeps
* the corner and the start-up, and halves what is left on the line 25 ns after the hit.
XCN VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, inverted at VGS 0.8 V
XCN2 VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* lift VBNF at power-up
* VBNF starts at VSS, and through its own resistor it would reach the final 0.8 V only well after the bias.
* While the bias is dead, VBPC sits a threshold below VDDA and XSN lifts VBNF to within about 0.25 V of its
* final value. Once VBPC settles at its 0.13 to 0.39 V operating point, XSN is off with VGS below -0.4 V.
XSN VDDA VBPC VBNF VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no path into the bias, so it cannot start it

XRCL VCLAMP VCLAMPF VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, 0.25 us
XCCL1 VSS VCLAMPF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF
XCCL2 VSS VCLAMPF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF
XCCL3 VSS VCLAMPF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF
XCCL4 VSS VCLAMPF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF
XCCL5 VSS VCLAMPF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF
.ends bias_filters
