* Front end: threshold scan, then 6 fC and 15 fC hits
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1
.csparam half_swing={vdd/2}

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor q1=6f t1=10n q2=15f t2=35n
Xvth VTH threshold level=0.3
Xinj INJ injection
Cload OUT 0 20f

* test current out of IN for the DC transimpedance
Itest IN 0 dc 0

* kit resistor drawn as Rf's fixed 20 kohm branch, for each code's nominal
* value at the corner
Xreference reference 0 0 sky130_fd_pr__res_high_po w=0.69 l=41.34
Ireference 0 reference dc 1u

* go straight to gmin stepping for every operating point
* The plain Newton start fails on every operating point of this front end with
* the extracted core, and trying it first took about a third of each point's time.
.option noopiter

.control
set filetype=ascii
let vbit = 2 * half_swing
set bit_high = "$&vbit"
set mid = "$&half_swing"

* measure the DC transimpedance of every Rf code against its nominal value
set nominal_kohm = ( 20 10 5.699 4.435 )
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  let drive1 = bit1 * $bit_high
  let drive0 = bit0 * $bit_high
  alter v.xset.vrf1 dc = $&drive1
  alter v.xset.vrf0 dc = $&drive0
  alter itest dc = 0
  op
  let rest = v(xfe.xcore.out)
  set out_rest = "$&rest"
  alter itest dc = 2u
  op
  let rf_kohm = (v(xfe.xcore.out) - $out_rest) / 2u / 1k
  let position = $code + 1
  set position = "$&position"
  let nominal = $nominal_kohm[$position] * v(reference) / 1u / 20k
  let rf_error_pct = (rf_kohm / nominal - 1) * 100
  echo "rf_kohm_code$code = $&rf_kohm"
  echo "rf_error_pct_code$code = $&rf_error_pct"
end
alter itest dc = 0
reset

* bisect for the threshold at which OUT switches, to about 1 uV
* Operating points are used here only away from the switching point,
* because ngspice's DC sweeps in the kit's compatibility mode do not
* follow a branch and so cannot show the hysteresis.
set scan_low = 0.05
set scan_high = 0.75
repeat 20
  let middle = ($scan_low + $scan_high) / 2
  set middle = "$&middle"
  alter v.xvth.vlevel dc = $middle
  op
  if v(out) > $mid
    set scan_low = $middle
  else
    set scan_high = $middle
  end
end

* ramp VREF up 8 mV and back through that point, as the chip's scan does
* The filter lags VREF by 1.2 us. A 6 mV triangle reached only 4 mV at VREF and
* missed the upper switching point at hysteresis code 3 at one crossing, so the
* ramp holds 1 us at its top and the record runs until VREF is back down.
* The post takes the baseline and hysteresis from scan.raw. At hysteresis code 0
* OUT can toggle again within 10 ns of a slow crossing, so the first flip of each
* ramp is the switching point, never a later edge.
let start = ($scan_low + $scan_high) / 2 - 4m
alter v.xvth.vlevel dc = $&start
alter @v.xvth.vscan[pulse] = [ 0 8m 0.2u 3u 3u 1u 10u ]
save v(out) v(xfe.vref)
tran 2n 9u 0 5n
write scan.raw
meas tran t_up when v(out)=$mid fall=1
meas tran t_down when v(out)=$mid rise=last
meas tran switch_up find v(xfe.vref) at=t_up
meas tran switch_down find v(xfe.vref) at=t_down
let scan_level_v = (switch_up + switch_down) / 2
alter @v.xvth.vscan[pulse] = [ 0 0 0 1u 1u 1n 10u ]

* hits with the threshold 5 mV above the switching level
let threshold = scan_level_v + 5m
alter v.xvth.vlevel dc = $&threshold
save v(out) v(xfe.fol) v(in) v(xfe.vref) i(v.xvdda.vsource) i(v.xvddd.vsource)
* A 10 ps step moves TOA and TOT by under 0.2 ps against 5 ps, in half the time.
tran 10p 60n
write pulse.raw
.endc
.end
