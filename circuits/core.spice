* Front-end core
.subckt core VDDA VSS IN INJ FOL RF1 RF0 IB1 IB0 VBP VBPC VBNC VBN VBPU VCLAMP

* preamplifier and follower
Xtia VDDA VSS IN OUT RF1 RF0 IB1 IB0 VBPF VBPCF VBNCF VBPU VCLAMPF tia
Xfol VDDA VSS OUT FOL VBNF IB1 IB0 follower

* injection capacitor, top plate on IN
XCinj IN INJ sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF at tt

* bias line filters
Xfilters VDDA VSS VBP VBPC VBNC VBN VCLAMP VBPF VBPCF VBNCF VBNF VCLAMPF bias_filters
.ends core
