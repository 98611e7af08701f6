* Threshold DAC on the front end: baseline scan, hits and code steps in one transient
* Template of the dac bench; gougetiming.dac fills in the @...@ fields.
.include @HEADER@
.include @NETLIST@
@LEVELS@
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/dac_board.spice

.param rf=@RF@ ib=@IB@ hys=@HYS@ code=511 hits=@HITS@
.csparam half_swing={vdd/2}
.include @ROOT@/benches/dac_bench.spice

.control
set num_threads=1
set filetype=binary
set mid = "$&half_swing"

* A seventh of the default truncation error keeps the steps across the hits
* near those of the pulse bench, while the settling phases keep their long steps.
option klu trtol=1

* The front end and the DAC's 2,046 switches take a minute or more to find a
* cold operating point, so the whole bench is one transient from one operating
* point. It stops every @SETTLE@ s, the code is changed and the run resumes,
* as the chip's scan sets a code, waits for VREF and reads OUT.
save v(out) v(xfe.fol) v(xfe.vref) v(vth) i(v.xvdda.vsource) i(v.xvddd.vsource) i(v.xvdac.vsource)
set now = @SETTLE@
stop when time = $now
tran @TSTEP@ @TSTOP@ 0 @TMAX@

* bisect over the codes for the switching point
* OUT is high while VREF lies below FOL, so the low code keeps OUT high.
set code = 511
set scan_low = 0
set scan_high = 1023
set reads = 0
repeat 10
  let out_now = v(out)[length(v(out)) - 1]
  let vref_now = v(xfe.vref)[length(v(xfe.vref)) - 1]
  echo "scan code $code vref = $&vref_now out = $&out_now"
  if $reads eq 0
    set first_code = $code
    set first_vref = "$&vref_now"
  end
  if $reads eq 1
    let dac_step = (vref_now - $first_vref) / ($code - $first_code)
    set dac_step = "$&dac_step"
  end
  let reads = $reads + 1
  set reads = "$&reads"
  if out_now > $mid
    set scan_low = $code
    set vref_low = "$&vref_now"
  else
    set scan_high = $code
    set vref_high = "$&vref_now"
  end
  let middle = floor(($scan_low + $scan_high) / 2)
  set code = "$&middle"
  alter vcode dc = $code
  let later = $now + @SETTLE@
  set now = "$&later"
  stop when time = $now
  resume
end
echo "scan_low = $scan_low"
echo "scan_high = $scan_high"

* step up to the first code 5 mV above the scanned baseline, from the step
* between the scan's first two codes, which lie a quarter of the range apart
* The two codes at the end of the scan lie one step apart, and the settling
* left in each of them can be a third of that step.
let target = ($vref_low + $vref_high) / 2 + @ABOVE@
set target = "$&target"
let start = $scan_high + floor(($target - $vref_high) / $dac_step) - 2
set code = "$&start"
set found = 0
repeat @RISE_STEPS@
  if $found eq 0
    alter vcode dc = $code
  end
  let later = $now + @SETTLE@
  set now = "$&later"
  stop when time = $now
  resume
  if $found eq 0
    let vref_now = v(xfe.vref)[length(v(xfe.vref)) - 1]
    echo "rise code $code vref = $&vref_now"
    if vref_now >= $target
      set found = 1
    else
      let next = $code + 1
      set code = "$&next"
    end
  end
end
echo "threshold_code = $code"

* tap resistance at the threshold code, from 100 nA drawn out of VTH once VREF
* has settled, so that no current flows in the filter
let vth_rest = v(vth)[length(v(vth)) - 1]
alter itap dc = 100n
let later = $now + @SETTLE@
set now = "$&later"
stop when time = $now
resume
let tap_kohm = (vth_rest - v(vth)[length(v(vth)) - 1]) / 100n / 1k
echo "tap_kohm = $&tap_kohm"
alter itap dc = 0

* hits at @HITS@ s and 25 ns later, then the code to 0 for the full-scale step
set now = @HITS_END@
stop when time = $now
resume
alter vcode dc = 0

* full-scale step, 0 to 1023 with every bit moving at once
set now = @STEP_TIME@
stop when time = $now
resume
alter vflip dc = 1

* mid-scale carry, 511 to 512, to the end of the record
set now = @CARRY_START@
stop when time = $now
resume
alter vflip dc = 0
alter vcode dc = 511
set now = @CARRY_TIME@
stop when time = $now
resume
alter vflip dc = 1
resume
write dac.raw
.endc
.end
