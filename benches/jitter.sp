* Front end: leading-edge jitter estimate at 6 fC and 15 fC
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor q1=6f t1=10n q2=15f t2=35n
Xinj INJ injection
Cload OUT 0 20f

* threshold level, set in the control section
Xvth VTH threshold level=0.75

.control
set filetype=ascii

* bias the discriminator at its switching point
* VREF sits at FOL's resting level, so that every gain stage is in its linear
* region while the noise analyses run. The offset that is left at stage 3 is
* that of the hysteresis current, a few millivolts.
op
let baseline = v(xfe.fol)
alter v.xvth.vlevel dc = $&baseline
op
let stage3_offset_mv = (v(xfe.xdisc.o3p) - v(xfe.xdisc.o3n)) * 1k
echo "disc_stage3_offset_mv = $&stage3_offset_mv"

* integrate the noise at FOL over the specification's band
* The sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency.
noise v(xfe.fol) i.xsensor.isignal dec 20 10meg 5.02g 1
write jitter.raw onoise_total
set appendwrite

* keep the spectrum at FOL for the gain from FOL to stage 3
setplot previous
write jitter.raw frequency onoise_spectrum inoise_spectrum

* noise of every device at the stage 3 outputs, for the discriminator's own share
noise v(xfe.xdisc.o3p, xfe.xdisc.o3n) i.xsensor.isignal dec 20 10meg 5.02g 1
setplot previous
write jitter.raw

* take the slope of FOL from the hits with the threshold well above FOL
* The discriminator then stays idle, so that its kickback does not bend the
* slope that is measured.
alter v.xvth.vlevel dc = 0.75
save v(xfe.fol) i(v.xvdda.vsource) i(v.xvddd.vsource)
tran 5p 60n
write jitter.raw
.endc
.end
