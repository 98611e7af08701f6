* hand-written DAC netlist for the tests: the two units of dac_level1 differ
.subckt dac VDDA VSS OUT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
XRB VSS BOTTOM VSS sky130_fd_pr__res_high_po w=2 l=116.4
Xstring BOTTOM TOP OUT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B VSS dac_level10
XRT1 TOP VDDA VSS sky130_fd_pr__res_high_po w=2 l=116.4
.ends dac

.subckt dac_level1 LOW HIGH OUT D0 D0B VSS
XRL LOW MID VSS sky130_fd_pr__res_high_po w=12 l=1
XRH MID HIGH VSS sky130_fd_pr__res_high_po w=12 l=2
XSL OUT D0B LOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH OUT D0 MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_level1
