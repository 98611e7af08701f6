* LGAD timing front end
.subckt frontend VDDA VDDD VSS IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0

* bias and signal path
Xbias VDDA VSS VBP VBPC VBNC VBN VBD VCLAMP VBPU bias
Xcore VDDA VSS IN INJ FOL RF1 RF0 IB1 IB0 VBP VBPC VBNC VBN VBPU VCLAMP core
Xvth VTH VREF VSS vth_filter
Xdisc VDDA VDDD VSS FOL VREF OUT HYS1 HYS0 VBD discriminator

* estimated wire loads, removed once the top level is drawn
Cw_fol FOL VSS 10f
Cw_vref VREF VSS 5f
Cw_vbd VBD VSS 5f
.ends frontend
