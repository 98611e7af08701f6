* Toy front end for the ladder's stops at OUT's edges
.csparam half_swing=0.9

.subckt rail PIN
Vsource PIN 0 1.8
Rload PIN 0 1k
.ends rail

.subckt sensor IN VSS
Isignal IN VSS dc 0 pwl(0 0 1n 0)
.ends sensor

.subckt threshold VTH level=0.3
Vlevel VTH 0 {level}
.ends threshold

* FOL rests at 0.2 V, rises by the charge taken out of IN over 3 pF and
* decays in 3 ns; OUT is high while FOL lies above VTH
.subckt toy IN VTH OUT
Rin IN 0 1k
Cin IN 0 3p
Bfol fol 0 V = 0.2 - v(IN)
Bout OUT 0 V = 0.9 + 0.9 * tanh((v(fol) - v(VTH)) / 1m)
.ends toy

Xfe IN VTH OUT toy
Xsensor IN 0 sensor
Xvth VTH threshold level=0.3
Xvdda VDDA rail
Xvddd VDDD rail

.control
set filetype=binary
set mid = "$&half_swing"
@HITS@
.endc
.end
