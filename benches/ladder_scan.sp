* Charge ladder: threshold scan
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

* bisect for the threshold at which OUT switches, to about 1 mV
set scan_low = 0.05
set scan_high = 0.75
repeat 10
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

* ramp VREF up 6 mV and back through that point, as the pulse bench does
let start = ($scan_low + $scan_high) / 2 - 3m
alter v.xvth.vlevel dc = $&start
alter @v.xvth.vscan[pulse] = [ 0 6m 0.2u 3u 3u 1n 10u ]
save v(out) v(xfe.vref)
tran 2n 6.4u 0 5n
meas tran t_up when v(out)=$mid fall=1
meas tran t_down when v(out)=$mid rise=1
meas tran switch_up find v(xfe.vref) at=t_up
meas tran switch_down find v(xfe.vref) at=t_down
let baseline_v = (switch_up + switch_down) / 2
let hysteresis_mv = (switch_up - switch_down) * 1k
echo "baseline_v = $&baseline_v"
echo "hysteresis_mv = $&hysteresis_mv"

* set the threshold 5 mV above the baseline, and one step either side
* The hits take these values as printed here, so every group of hits sees
* exactly the same threshold.
let threshold_v = baseline_v + 5m
let vth_below = threshold_v - @STEP@
let vth_above = threshold_v + @STEP@
echo "threshold_v = $&threshold_v"
echo "vth_below = $&vth_below"
echo "vth_above = $&vth_above"
.endc
.end
