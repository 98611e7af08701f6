* Core: output noise at FOL with the bias cell and the discriminator as load
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/follower.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/vth_filter.spice
.include $ROOT/circuits/discriminator.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1

* core between the bias cell and the discriminator, as in the front end
Xbias VDDA 0 VBP VBPC VBNC VBN VBD VCLAMP VBPU bias
Xcore VDDA 0 IN INJ FOL RF1 RF0 IB1 IB0 VBP VBPC VBNC VBN VBPU VCLAMP core
Xvth VTH VREF 0 vth_filter
Xdisc VDDA VDDD 0 FOL VREF OUT HYS1 HYS0 VBD discriminator

* board
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Cload OUT 0 20f
Xinj INJ injection
Xth VTH threshold level=0.3

* sensor capacitance and its noise input
Csensor IN 0 3.4p
Isensor IN 0 dc 0 ac 1

.control
* integrate the output noise from 10 MHz to 5 GHz
* The sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency.
noise v(fol) isensor dec 20 10meg 5.02g
setplot noise2
let vn_fol_mv = onoise_total * 1e3
echo "vn_fol_mv = $&vn_fol_mv"
.endc
.end
