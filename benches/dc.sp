* Front end: DC table of the schematic cells
.include $ROOT/benches/board.spice
.include $ROOT/benches/schematic_frontend.spice

.param rf=2 ib=0 hys=1
.csparam rf_code={rf}
.csparam bit_level={vdd}

Xfe VDDA VDDB VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend_cells
Xvdda VDDA rail
Xvddb VDDB rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor
Xvth VTH threshold level=0.3
Xinj INJ injection
Cload OUT 0 20f

* test current out of IN for Rf
Itest IN 0 dc 0

.control
set filetype=ascii
set bit_high = "$&bit_level"

* overdrive of each switch while on: RF0 and RF1 at code 3, Cf2 at code 0
foreach code 3 0
  let drive1 = floor($code / 2) * $bit_high
  let drive0 = ($code - 2 * floor($code / 2)) * $bit_high
  alter v.xset.vrf1 dc = $&drive1
  alter v.xset.vrf0 dc = $&drive0
  op
  if $code = 3
    let overdrive = @m.xfe.xcore.xtia.xfb.xms0.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xfe.xcore.xtia.xfb.xms0.msky130_fd_pr__nfet_01v8_lvt[vth]
    echo "switch_rf0_overdrive_v = $&overdrive"
    let overdrive = @m.xfe.xcore.xtia.xfb.xms1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xfe.xcore.xtia.xfb.xms1.msky130_fd_pr__nfet_01v8_lvt[vth]
    echo "switch_rf1_overdrive_v = $&overdrive"
  else
    let overdrive = @m.xfe.xcore.xtia.xfb.xms2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xfe.xcore.xtia.xfb.xms2.msky130_fd_pr__nfet_01v8_lvt[vth]
    echo "switch_cf2_overdrive_v = $&overdrive"
  end
end

* back to the deck's own Rf code
let drive1 = floor(rf_code / 2) * $bit_high
let drive0 = (rf_code - 2 * floor(rf_code / 2)) * $bit_high
alter v.xset.vrf1 dc = $&drive1
alter v.xset.vrf0 dc = $&drive0

* set the threshold 5 mV above FOL, as in use
op
let threshold = v(xfe.fol) + 5m
alter v.xvth.vlevel dc = $&threshold

* print Mn1's operating point and the margins
op
let mn1_vth_v = @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let gm1_ms = @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1k
let gm_over_id = @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let in_v = v(in)
let out_v = v(xfe.xcore.out)
let mn1_vds_v = v(xfe.xcore.xtia.xamp.d1)
let sink_vds_v = v(xfe.fol)
let tail_vsd_v = v(vdda) - v(xfe.xdisc.t1)
let tail_vdsat_v = abs(@m.xfe.xdisc.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = (tail_vsd_v - tail_vdsat_v) * 1k
let drop = v(xfe.xcore.out) - v(in)
set drop_rest = "$&drop"
set gm1_rest = "$&gm1_ms"
echo "mn1_vth_v = $&mn1_vth_v"
echo "gm1_ms = $&gm1_ms"
echo "gm_over_id = $&gm_over_id"
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "mn1_vds_v = $&mn1_vds_v"
echo "sink_vds_v = $&sink_vds_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_mv = $&tail_margin_mv"

* take Rf from the drop across it with 2 uA out of IN
* Mn1's gate draws no current, so the whole test current flows through Rf.
alter itest dc = 2u
op
let rf_kohm = (v(xfe.xcore.out) - v(in) - $drop_rest) / 2u / 1k
let gm1_rf = $gm1_rest * rf_kohm
echo "rf_kohm = $&rf_kohm"
echo "gm1_rf = $&gm1_rf"
alter itest dc = 0

* take the idle currents from a short transient
save i(v.xvdda.vsource) i(v.xvddb.vsource) i(v.xvddd.vsource) @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20p 10n
meas tran idda_a avg i(v.xvdda.vsource) from=5n to=10n
meas tran iddd_a avg i(v.xvddd.vsource) from=5n to=10n
meas tran iddb_a avg i(v.xvddb.vsource) from=5n to=10n
meas tran imn1_a avg @m.xfe.xcore.xtia.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] from=5n to=10n
let idd_ma = -(idda_a + iddb_a + iddd_a) * 1k
let imn1_ma = imn1_a * 1k
let bias_ua = -iddb_a * 1e6
echo "idd_ma = $&idd_ma"
echo "imn1_ma = $&imn1_ma"
echo "bias_ua = $&bias_ua"

* bias current at both ends of the supply range, same process and temperature
* Every rail moves together. The setting bits stay at the corner's level, which
* the bias cell does not see.
set bias_corner = "$&bias_ua"
alter v.xvdda.vsource dc = 1.62
alter v.xvddb.vsource dc = 1.62
alter v.xvddd.vsource dc = 1.62
tran 20p 10n
meas tran iddb_low avg i(v.xvddb.vsource) from=5n to=10n
let bias_1v62_ua = -iddb_low * 1e6
set bias_low = "$&bias_1v62_ua"
echo "bias_1v62_ua = $&bias_1v62_ua"
alter v.xvdda.vsource dc = 1.98
alter v.xvddb.vsource dc = 1.98
alter v.xvddd.vsource dc = 1.98
tran 20p 10n
meas tran iddb_high avg i(v.xvddb.vsource) from=5n to=10n
let bias_1v98_ua = -iddb_high * 1e6
echo "bias_1v98_ua = $&bias_1v98_ua"
let bias_supply_sensitivity_pct = (bias_1v98_ua - $bias_low) / $bias_corner * 100
echo "bias_supply_sensitivity_pct = $&bias_supply_sensitivity_pct"
.endc
.end
