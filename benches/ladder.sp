* Charge ladder: hits at the scanned threshold, one a transient
* Template of the model bench; gougetiming.ladder fills in the @...@ fields.
.include @HEADER@
.include @NETLIST@
@LEVELS@
.include @ROOT@/benches/board.spice

.param rf=@RF@ ib=@IB@ hys=@HYS@
.csparam half_swing={vdd/2}

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor q1=0 t1=10n q2=0 t2=35n
Xvth VTH threshold level=0.3
Xinj INJ injection
Cload OUT 0 20f

.control
set num_threads=1
set filetype=binary
set mid = "$&half_swing"

* hits, each written on its own
@HITS@
.endc
.end
