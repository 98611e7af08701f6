* Model bench: noise at FOL and of the discriminator referred to its input
* Template of the model bench; gougetiming.model_bench fills in the @...@ fields.
.include @HEADER@
.include @NETLIST@
@LEVELS@
.include @ROOT@/benches/board.spice

.param rf=@RF@ ib=@IB@ hys=@HYS@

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

* hold VREF at FOL's rest, so that every gain stage is linear
op
let baseline = v(xfe.fol)
alter v.xvth.vlevel dc = $&baseline

* spectrum at FOL, with its gain from the sensor
* The sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency.
noise v(xfe.fol) i.xsensor.isignal dec 20 10meg 5.02g
setplot previous
write model_noise.raw frequency onoise_spectrum inoise_spectrum
set appendwrite

* every device's noise at the stage 3 outputs
noise v(xfe.xdisc.o3p, xfe.xdisc.o3n) i.xsensor.isignal dec 20 10meg 5.02g 1
setplot previous
write model_noise.raw
.endc
.end
