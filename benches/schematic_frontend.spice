* Front end from the schematic leaf cells

* The drawn core is simulated as extracted, which renumbers its devices. These
* copies of core and frontend are built from the schematic leaf cells under the
* same instance names, so that device probes and noise summaries hold. The bias
* cell has a supply pin of its own, so that its current can be read at the board.
.subckt core_cells VDDA VSS IN INJ FOL RF1 RF0 IB1 IB0 VBP VBPC VBNC VBN VBPU VCLAMP
Xtia VDDA VSS IN OUT RF1 RF0 IB1 IB0 VBPF VBPCF VBNCF VBPU VCLAMPF tia
Xfol VDDA VSS OUT FOL VBNF IB1 IB0 follower
XCinj IN INJ sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xfilters VDDA VSS VBP VBPC VBNC VBN VCLAMP VBPF VBPCF VBNCF VBNF VCLAMPF bias_filters
.ends core_cells

.subckt frontend_cells VDDA VDDB VDDD VSS IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0
Xbias VDDB VSS VBP VBPC VBNC VBN VBD VCLAMP VBPU bias
Xcore VDDA VSS IN INJ FOL RF1 RF0 IB1 IB0 VBP VBPC VBNC VBN VBPU VCLAMP core_cells
Xvth VTH VREF VSS vth_filter
Xdisc VDDA VDDD VSS FOL VREF OUT HYS1 HYS0 VBD discriminator

* wire loads of frontend
Cw_fol FOL VSS 10f
Cw_vref VREF VSS 5f
Cw_vbd VBD VSS 5f
.ends frontend_cells
