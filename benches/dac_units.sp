* Threshold DAC: unit and end resistors of the string, one current each
* Template of the dac bench; gougetiming.dac fills in the @...@ fields.
.include @HEADER@
@MISMATCH@

@DEVICES@

.control
set num_threads=1
op
@PRINTS@
.endc
.end
