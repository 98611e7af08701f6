* threshold RC filter
.subckt vth_filter VTH VREF VSS

* series resistor, about 200 kohm
Xr VTH VREF VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 1.2 us with 6 pF, far below any hit rate

* filter capacitor, about 6 pF
* The discriminator's input pair kicks VREF through its gate while a large hit switches it, and what the
* resistor lets through during the hit is left on VREF afterwards. It falls as 1/(RC * C).
Xc VREF VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, so VREF is 0.02 mV off 25 ns after a 1 pC hit
.ends vth_filter
