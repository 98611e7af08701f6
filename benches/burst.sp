* Burst: large hits, each followed by 6 fC 25 ns after OUT falls
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice

.param rf=2 ib=0 hys=1
.csparam half_swing={vdd/2}

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor q1=0 t1=10n q2=0 t2=35n
Xvth VTH threshold level=0.3
Xinj INJ injection
Cload OUT 0 20f

* go straight to gmin stepping for every operating point
* The plain Newton start fails on every operating point of this front end with
* the extracted core, and trying it first took about a third of each point's time.
.option noopiter

.control
set mid = "$&half_swing"

* bisect for the threshold at which OUT switches, to about 1 uV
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

* ramp VREF up 8 mV and back through that point, as the pulse bench does
let start = ($scan_low + $scan_high) / 2 - 4m
alter v.xvth.vlevel dc = $&start
alter @v.xvth.vscan[pulse] = [ 0 8m 0.2u 3u 3u 1u 10u ]
save v(out) v(xfe.vref)
tran 2n 9u 0 5n
meas tran t_up when v(out)=$mid fall=1
meas tran t_down when v(out)=$mid rise=last
meas tran switch_up find v(xfe.vref) at=t_up
meas tran switch_down find v(xfe.vref) at=t_down
let baseline_v = (switch_up + switch_down) / 2
let hysteresis_mv = (switch_up - switch_down) * 1k
echo "baseline_v = $&baseline_v"
echo "hysteresis_mv = $&hysteresis_mv"
alter @v.xvth.vscan[pulse] = [ 0 0 0 1u 1u 1n 10u ]

* set the threshold 5 mV above the baseline
let threshold_v = baseline_v + 5m
alter v.xvth.vlevel dc = $&threshold_v
echo "threshold_v = $&threshold_v"
destroy all
delete all
save v(out) v(xfe.fol) v(xfe.vref) i(v.xvdda.vsource) i(v.xvddd.vsource) @i.xsensor.isignal[current]

* lone 6 fC hit, the reference for the TOA shifts
alter @i.xsensor.isignal[pwl] = [ 0 0 10n 0 10.5n 8u 11.5n 0 ]
tran 10p 50n
write burst_6fc.raw
destroy all

* each large hit alone to find OUT's last fall, then again with the 6 fC hit
* Peaks are 2Q/1.5 ns. The records leave room for TOTs well beyond the 51 ns
* that 5 and 60 pC give at ss_cold.
set files = ( burst_0p2pc.raw burst_1pc.raw burst_5pc.raw burst_60pc.raw )
set peaks = ( 266.6667u 1.333333m 6.666667m 80m )
set ends = ( 60n 80n 100n 150n )
foreach position 1 2 3 4
  set file = $files[$position]
  set peak = $peaks[$position]
  alter @i.xsensor.isignal[pwl] = [ 0 0 10n 0 10.5n $peak 11.5n 0 ]
  tran 10p $ends[$position]
  meas tran out_fall when v(out)=$mid fall=last

  * start the 6 fC hit on the 10 ps grid of the record
  * With its start at an arbitrary time, ngspice stopped at that corner ("Timestep too small") after the
  * 1 pC hit at ss_hot. The 10 ps or less that this adds is within the 50 ps placement the post accepts.
  let follow = 10p * ceil(out_fall / 10p) + 25n
  let follow_peak = follow + 0.5n
  let follow_end = follow + 1.5n
  let record_end = follow + 40n
  set record_end = "$&record_end"
  alter @i.xsensor.isignal[pwl] = [ 0 0 10n 0 10.5n $peak 11.5n 0 $&follow 0 $&follow_peak 8u $&follow_end 0 ]
  destroy all
  tran 10p $record_end
  write $file
  destroy all
end
.endc
.end
