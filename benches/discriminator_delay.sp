* Model bench: discriminator delay against overdrive and slope
* Template of the model bench; gougetiming.discriminator_delay fills in the @...@ fields.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.spice

.param hys=@HYS@

Xbias VDDA 0 VBP VBPC VBNC VBN VBD VCLAMP VBPU bias
Xdisc VDDA VDDD 0 INP INN OUT HYS1 HYS0 VBD discriminator
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings hys={hys}

* threshold through the on-chip filter, as in the front end
Xvth VTH threshold level=@THRESHOLD@
Xfilter VTH INN 0 vth_filter

* FOL stand-in: a pulse source behind the follower's output resistance
* 250 ohm is 1/(gm+gds) of the lvt follower at its 0.17 mA (tt).
Vpulse drive 0 pwl(0 @REST@ 1n @REST@)
Rfollower drive INP 250

* wire loads of the front end's top level, and the TDC input
Cw_fol INP 0 10f
Cw_vref INN 0 5f
Cw_vbd VBD 0 5f
Cload OUT 0 20f

.control
set num_threads=1
set filetype=binary
save v(inp) v(out)

@RUNS@
.endc
.end
