* Front end: output noise at FOL and threshold noise at VREF
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/schematic_frontend.spice

.param rf=2 ib=0 hys=1

Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xvdda VDDA rail
Xvddd VDDD rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Cload OUT 0 20f
Xinj INJ injection

* sensor capacitance, its noise input and the threshold at the board level
Csensor IN 0 3.4p
Isensor IN 0 dc 0 ac 1
Vthreshold threshold_drive 0 dc 0.3 ac 1
Rthreshold threshold_drive VTH 1k

* the same front end from its schematic leaf cells, for the share of each device
* It has its own board and sensor, so the two copies do not load each other.
Xcells VDDA_CELLS VDDB_CELLS VDDD_CELLS 0 IN_CELLS INJ_CELLS VTH_CELLS OUT_CELLS RF1 RF0 IB1 IB0 HYS1 HYS0 frontend_cells
Xvdda_cells VDDA_CELLS rail
Xvddb_cells VDDB_CELLS rail
Xvddd_cells VDDD_CELLS rail
Cload_cells OUT_CELLS 0 20f
Xinj_cells INJ_CELLS injection
Csensor_cells IN_CELLS 0 3.4p
Isensor_cells IN_CELLS 0 dc 0 ac 1
Vthreshold_cells threshold_cells_drive 0 dc 0.3
Rthreshold_cells threshold_cells_drive VTH_CELLS 1k

.control
set filetype=ascii

* integrate the output noise over the band of each figure
* Each sweep stops just past 5 GHz, because ngspice ends a decade sweep at its
* last grid point below the stop frequency (4.47 GHz for a stop of 5 GHz).
noise v(xfe.fol) isensor dec 20 10meg 5.02g 1
write noise.raw
set appendwrite
noise v(xfe.vref) vthreshold dec 10 1k 5.02g
write noise.raw
noise v(xcells.fol) isensor_cells dec 20 10meg 5.02g 1
write noise.raw

* take the idle currents from a short transient
save i(v.xvdda.vsource) i(v.xvddd.vsource)
tran 20p 10n
meas tran idd_a avg i(v.xvdda.vsource) from=5n to=10n
meas tran iddd_a avg i(v.xvddd.vsource) from=5n to=10n
let idd_ma = -(idd_a + iddd_a) * 1k
echo "idd_ma = $&idd_ma"

.endc
.end
