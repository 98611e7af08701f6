* Front end: supply power with no hit
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor
Xvth VTH threshold level=0.3
Xinj INJ injection
Cload OUT 0 20f

.control
set filetype=ascii

* set the threshold 5 mV above FOL's resting level, as in use
op
let threshold = v(xfe.fol) + 5m
alter v.xvth.vlevel dc = $&threshold

* average the supplies over the last 25 ns
save i(v.xvdda.vsource) i(v.xvddd.vsource)
tran 20p 35n
write power.raw
.endc
.end
