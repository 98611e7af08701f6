* Front end start-up from supply ramps
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/dac_board.spice

.param rf=2 ib=0 hys=1 tramp=10u code=0

* supply pin ramped from 0 V, fed through 2 ohm with 1 nF at the pin
.subckt ramped_rail PIN
Vsource source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rfeed source PIN 2
Cpin PIN 0 1n
.ends ramped_rail

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA ramped_rail
Xvddd VDDD ramped_rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xsensor IN 0 sensor
Xinj INJ injection
Cload OUT 0 20f

* threshold DAC on VTH, on the ramped VDDA, its bits from the board
Xdac VDDA 0 VTH D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 dac
Xbits D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CODE FLIP dac_bits
Vcode CODE 0 dc {code}
Vflip FLIP 0 dc 0

* The bias has a second operating point with no current. The node set steers
* the full-supply operating point onto the conducting one, which is the final
* value that each ramp must reach.
.nodeset v(xfe.xbias.ng)=0.75

.control
set num_threads=1

* KLU factors the 2,046 switches of the DAC's tree in a fraction of the time
option klu

* find the conducting operating point with the supply at its final value
op
let fol_final = v(xfe.fol)
set fol_final = "$&fol_final"
echo "fol_final_v = $&fol_final"

* sum the bias cell's own supply current over its devices on VDDA
let idd_ua = abs(@m.xfe.xbias.xp1.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp2.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xs4.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp9.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp3.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp4.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp5.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp8.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp10.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xp11.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua + abs(@m.xfe.xbias.xs5.msky130_fd_pr__pfet_01v8[id])
let idd_ua = idd_ua * 1e6
echo "idd_ua = $&idd_ua"

* set the DAC to the first code 5 mV above FOL, as in use
* The tree carries no current at DC, so each tap lies on the string's line from
* BOTTOM to TOP, 1024 units, and the code and its VREF follow from the two ends.
let dac_step = (v(xdac.top) - v(xdac.bottom)) / 1024
let code = ceil((v(xfe.fol) + 5m - v(xdac.bottom)) / dac_step)
let vref_final = v(xdac.bottom) + code * dac_step
set vref_final = "$&vref_final"
set dac_step = "$&dac_step"
echo "dac_code = $&code"
echo "vref_final_v = $&vref_final"
alterparam code = $&code

* ramp the supply in 10 ns, 1 us and 10 us, and watch FOL and VREF for 22 us after each
* Settling is the last time FOL lies more than 1 mV, or VREF more than one DAC
* step, from its final value. One still outside at the end of the window reads
* the whole 22 us, which is above every settling limit (20 us at most).
foreach ramp 10e-9 1e-6 10e-6
  alterparam tramp = $ramp
  reset
  save v(xfe.fol) v(xfe.vref)
  let tstop = $ramp + 22e-6
  tran 2n $&tstop 0 20n
  let outside = abs(v(xfe.fol) - $fol_final) gt 1m
  let tlast = vecmax(time * outside)
  let settle = (tlast - $ramp) * 1e6
  let settle = settle * (settle gt 0)
  let fol_end_mv = (v(xfe.fol)[length(time) - 1] - $fol_final) * 1k
  let outside = abs(v(xfe.vref) - $vref_final) gt $dac_step
  let tlast = vecmax(time * outside)
  let vref_settle = (tlast - $ramp) * 1e6
  let vref_settle = vref_settle * (vref_settle gt 0)
  let vref_end_mv = (v(xfe.vref)[length(time) - 1] - $vref_final) * 1k

  * report each ramp under its own names
  if $ramp lt 1e-7
    echo "settle_10ns_us = $&settle"
    echo "fol_end_10ns_mv = $&fol_end_mv"
    echo "vref_settle_10ns_us = $&vref_settle"
    echo "vref_end_10ns_mv = $&vref_end_mv"
  end
  if ($ramp gt 1e-7) and ($ramp lt 5e-6)
    echo "settle_1us_us = $&settle"
    echo "fol_end_1us_mv = $&fol_end_mv"
    echo "vref_settle_1us_us = $&vref_settle"
    echo "vref_end_1us_mv = $&vref_end_mv"
  end
  if $ramp gt 5e-6
    echo "settle_us = $&settle"
    echo "fol_end_10us_mv = $&fol_end_mv"
    echo "vref_settle_10us_us = $&vref_settle"
    echo "vref_end_10us_mv = $&vref_end_mv"
  end
end
.endc
.end
