* Front end: output noise at FOL and threshold noise at VREF
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Cload OUT 0 20f
Xinj INJ injection

* sensor capacitance, its noise input and the threshold at the board level
Csensor IN 0 3.4p
Isensor IN 0 dc 0 ac 1
Vthreshold threshold_drive 0 dc 0.3 ac 1
Rthreshold threshold_drive VTH 1k

.control
set filetype=ascii

* integrate the output noise over the band of each figure
* Each sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency (4.47 GHz for a stop of 5 GHz).
noise v(xfe.fol) isensor dec 20 10meg 5.02g 1
write noise.raw
set appendwrite
noise v(xfe.vref) vthreshold dec 10 1k 5.02g
write noise.raw

* take the idle currents from a short transient
save i(v.xvdda.vsource) i(v.xvddd.vsource)
tran 20p 10n
meas tran idd_a avg i(v.xvdda.vsource) from=5n to=10n
meas tran iddd_a avg i(v.xvddd.vsource) from=5n to=10n
let idd_ma = -(idd_a + iddd_a) * 1k
echo "idd_ma = $&idd_ma"

.endc
.end
