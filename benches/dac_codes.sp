* Threshold DAC and its filter: a handful of codes and the threshold noise
* Template of the dac bench; gougetiming.dac fills in the @...@ fields.
* The DAC alone finds each operating point in about 20 iterations, against a
* minute or more for the whole front end, and the filter carries no current at
* DC, so the codes are read here.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/dac_board.spice

.param code=0
Xdac VDAC 0 VTH D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 dac
Xvth VTH VREF 0 vth_filter
Xvdac VDAC rail
Xbits D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CODE FLIP dac_bits
Vcode CODE 0 dc {code} ac 1
Vflip FLIP 0 dc 0

.control
set num_threads=1
set filetype=ascii

* read each code
foreach value @CODES@
  alter vcode dc = $value
  op
  echo "code $value vref = $&v(vref) vdac = $&v(vdac)"
end

* overdrive of the switches on the path of the top code, the highest tap
* The path's switches carry no current, so each sits at the tap's voltage.
alter vcode dc = 1023
op
let top_level = @m.xdac.xstring.xsh.msky130_fd_pr__nfet_01v8[vgs] - @m.xdac.xstring.xsh.msky130_fd_pr__nfet_01v8[vth]
let first_level = @m.xdac.xstring.xh.xh.xh.xh.xh.xh.xh.xh.xh.xsh.msky130_fd_pr__nfet_01v8[vgs]
let first_level = first_level - @m.xdac.xstring.xh.xh.xh.xh.xh.xh.xh.xh.xh.xsh.msky130_fd_pr__nfet_01v8[vth]
echo "switch_overdrive_top_v = $&top_level"
echo "switch_overdrive_first_v = $&first_level"

* integrate the noise at VREF at the threshold code, 1 kHz to 5 GHz
* The sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency.
alter vcode dc = @CODE@
noise v(vref) vcode dec 5 1k 5.02g
write dac_noise.raw
.endc
.end
