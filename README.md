# gougetiming LGAD timing front end

gougetiming is the analog front end of one pixel of an LGAD timing readout
chip, drawn at transistor level on SKY130 for a 1.8 V supply (1.62 to
1.98 V, -30 to 60 C). The sensor's charge is amplified by a shunt-feedback
transimpedance amplifier, shifted down by an lvt source follower and
compared with a threshold by a leading-edge discriminator. The time of
arrival (TOA) is taken at the leading edge, and the time over threshold
(TOT) is used to correct its time walk. A 10-bit resistor-string DAC sets
the threshold.

The architecture follows the ETROC0 front end described in *The Analog
Front-end for the LGAD Based Precision Timing Application in CMS ETL*
(Section III, "ETROC0 implementation"). What changed for SKY130 at 1.8 V is
described in `doc/porting.rst`.

```
                       VDDA                                VDDA   VDDD
                        |                                   |      |
   LGAD  ---+--- IN --[ TIA: Mn1 + cascodes, Rf || Cf ]-- OUT --[ lvt follower ]-- FOL --+
   3.4 pF   |            |        |        RF1 RF0  IB1 IB0           |  IB1 IB0           |
           Cinj          +--------+                                  sink                 v
   INJ ----||                                                               [ 3 gain stages ]--[ comparator ]--[ buffer ]-- OUT
                  [ bias: beta multiplier on res_high_po, start-up, mirrors ]          ^      HYS1 HYS0      (VDDD)
                     VBP VBPC VBNC VBPU VCLAMP -> TIA, VBN -> follower, VBD -> discr.  |
   D9..D0 --[ dac: 1024 res_high_po units ]-- VTH --[ vth_filter: 200 kohm, 6 pF ]-- VREF --+
```

The technique that sets the design apart is in the bias block: Mn1's
current comes from a beta multiplier built on the same res_high_po as the
feedback resistor, with a unit device at Mn1's length and current density.
Mn1's gm then follows that resistor, so the loop gain gm1·Rf is a ratio of
resistors and stays between 38.1 and 40.9 at the four corners (dc bench of
the run below, `doc/porting.rst`), while the phase margin at 4.4 kohm
stays between 71.9 and 76.4 degrees (loop bench of the same run, on the
extracted core).

## Large hits

The Landau tail reaches tens of picocoulombs, and such a hit must still fire
once and early, with a TOT from which its TOA follows. Two devices keep the
TIA in its loop for any hit up to 60 pC. An lvt clamp from VDDA to IN, with
its gate 0.1 V above a copy of Mn1's rest VGS, carries the hit's current
from the supply once IN has fallen about 0.35 V. A PMOS pull-up at OUT, whose
gate follows IN through a 150 fF MIM capacitor, drives OUT up while Mn1 is
cut off, so OUT no longer slews on I1 against Cf. TOA then keeps falling
with charge and TOT saturates at 10.7 to 19.7 ns at 60 pC, depending on
the corner (model bench of the run below).

## Results

<!-- results: written by doc/datasheet.py -->
The table below is written by `doc/datasheet.py` from `build/datasheet/tt`, `build/datasheet/ss_cold`, `build/datasheet/ss_hot` and `build/datasheet/ff_cold`, which signoff sim (signoff 1.6c) wrote between 2026-12-23 06:12 UTC and 2026-12-23 07:41 UTC. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C), ss_hot (1.62 V, 60 C) and ff_cold (1.98 V, -30 C), and the run covers tt, ss_cold, ss_hot and ff_cold. The settings are the defaults unless a row names others. `doc/datasheet.md` gives every figure at every corner, the rows of the project's own and the plots.

| Row | Limit | tt | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| `charge_gain` | at least 1.5 mV/fC | 1.645 | 1.583 (ff_cold) | extracted core, schematic discriminator | met |
| `output_noise` | at most 1 mV | 0.4876 | 0.497 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_15fc` (estimate) | at most 50 ps | 27.77 | 31.15 (ss_hot) | extracted core, schematic discriminator | met |
| `tia_phase_margin` | at least 55 deg | 74.2 | 72.03 (ss_cold) | extracted core | met |
| `function` | at least 1 | 1 | 1 (tt) | extracted core, schematic discriminator | met |
| `time_walk_residual` | at most 10 ps |  | 8.139 (ss_cold) | model | open |
| `power` | at most 3.5 mW | 2.188 | 2.188 (tt) | extracted core, schematic discriminator | met |
| `model_agreement` | at most 15 % |  | 0.2251 (ss_hot) | model | open |
| `threshold_noise` | at most 0.1 mV | 0.02651 | 0.02651 (tt) | schematic | met |
| `function_typical` | at least 1 | 1 | 1 (tt) | extracted core, schematic discriminator | met |
| `function_mismatch` | at least 1 | 1 | 1 (tt sample 1) | extracted core, schematic discriminator | met |
| `tia_stability` | at least 45 deg | 74.2 | 72.03 (ss_cold) | extracted core | met |
| `startup` | at most 10 us | 0.03 | 0.05 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_6fc` (estimate) (stretch) | at most 100 ps | 56.71 | 64.43 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_15fc_high_power` (estimate) (stretch) | at most 30 ps | 26.64 | 29.16 (ss_hot ib=3) | extracted core, schematic discriminator | met |
<!-- end of results -->

The drawn core is signed off on its own by `signoff run signoff/core.toml`
(same day): zero DRC errors in KLayout's and Magic's decks, an LVS match,
and an output noise at FOL of 0.42 to 0.50 mV over the four corners for
the core alone with 3.4 pF at IN. It is 117.98 by 148.41 um (17,509 um2), and
`make layout` draws it into `build/gds/core.gds` and renders
`doc/core_layout.png`.

![Layout of the core](doc/core_layout.png)

The configuration also holds rows of the project's own, which answer the
design review (`doc/design_review.rst`). Their figures, from the same run
of the front end:

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| ladder_residual, cubic fit of TOA on TOT over the Landau sample, transistor ladder | at most 10 ps | 9.2 ps (ss_cold); 3.9 to 8.2 ps elsewhere | met |
| ladder_fires, every ladder hit from 6 fC to 60 pC | 1 | 1 (every corner) | met |
| burst_fires, burst_vref_kick | 1; at most 0.2 mV | 1; 0.011 mV (ss_hot) | met |
| burst_toa_shift_0p2pc | -20 to 20 ps | -7.2 ps (ss_hot) | met |
| burst_toa_shift_1pc | -20 to 20 ps | -17.1 ps (ff_cold); -16.9 ps at tt | met |
| rf_code0 to rf_code3, DC transimpedance against nominal | within 10 % | -2.45 % (code 3, ff_cold) | met |
| switch_rf0, switch_rf1, switch_cf2 overdrive, ib 0 and 3 (dc bench, schematic cells) | at least 0.25 V | 0.292 V (Rf switches, ss_cold, ib 3) | met |
| startup_10ns, startup_1us, FOL within 1 mV | at most 2 us | 1.43 us (10 ns ramp, ss_hot) | met |
| bias_current_startup, every bias device on VDDA | 30 to 100 uA | 57.8 to 93.8 uA | met |
| mn1_current (dc bench) | 0.2 to 1.0 mA | 0.354 to 0.575 mA | met |
| supply current of each bench | 0.5 to 2.5 mA | 0.768 to 1.404 mA | met |
| sink_vds, sink_vds_ib3 | at least 0.15 V | 0.165 V (ss_cold) | met |
| tail_margin, tail_margin_ib3 | at least 50 mV | 244 mV (ss_cold, ib 3) | met |
| function_ib3 | 1 | 1 (every corner) | met |
| hysteresis_code0 | at most 0.15 mV | 0.067 mV (ss_cold) | met |
| hysteresis_code1, hysteresis_code2 | 0.15 to 1 mV | 0.20 to 0.56 mV | met |
| hysteresis_code3 | 0.5 to 1 mV | 0.56 to 0.83 mV | met |
| baseline_spread, sigma over 20 mismatch samples at tt | at most 5 mV | 4.1 mV | met |

Every own row is met at the four corners. The baseline spread came back
under its row once the pull-up's bias copied the VBN diode instead of a
single lvt unit of the multiplier, and the TOA shift after a 1 pC hit once
the threshold filter's resistor went to 200 kohm (`doc/attempts/`). The
extracted IN, D1 and OUT carry 183, 87 and 80 fF.

The jitter rows are estimates, the integrated output noise divided by the
slope at the threshold, as the specification defines them. The signoff
report of a run (`spec/table.md` and `spec/values.csv` in its folder) holds
every figure at every corner. `make crossings` runs the pulse, dc, loop and
startup benches at eight crossings outside CI and writes
`doc/crossings.rst`, misses included, from the extracted core of the same
circuit as the run above (`make crossings` on 2026-12-23). One crossing
misses a row there: the charge gain with ff transistors and high passives
reads 1.449 mV/fC against 1.5. Four recorded attempts each cost the ladder
residual at ss_cold, so it stays on the pending list with that figure.

## Sign-off and status

The project needs the `signoff` command, which runs every bench at every
corner and holds each figure to its limit. Only a run that ends in
SIGNOFF PASS is signed off. `signoff/core.toml` ends in SIGNOFF PASS. The
front end ends in SIGNOFF OPEN, which means that everything that fails is
on the list of open items, `signoff/pending`. That list holds the model's
two rows, the charge gain at one crossing with its attempts in
`doc/attempts/`, and every part not built yet: the Python model, the DAC,
the datasheet and the model's planted fault. The planted start-up fault (`tests/faults/startup_disabled.patch`)
must fail the startup row, and the planted layout fault
(`tests/faults/layout_switch_well_vss.patch`, the switches' p-well tapped to
VSS) must fail LVS, in every run.

## Getting started

You need GNU make, ngspice 45, Python 3.11 with `venv`, the SKY130 PDK under
`$PDK_ROOT` and `signoff` on the PATH. The Python environment takes numpy,
scipy, pytest and klayout from PyPI. The datasheet's plots also need
matplotlib, which is installed beside them and is used for nothing else. Two
commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | runs the pulse bench at tt and prints firing, charge gain and TOT (about one minute) |
| `make check` | draws the core, runs the pytest cases of the measurement code, `signoff run` on each configuration in `signoff/`, whole, and prints `signoff/pending`; this is what CI runs |
| `make datasheet` | writes the tables and plots of `doc/datasheet.md` and the results section of this file from the last sign-off run |
| `make layout` | draws the core into `build/gds/core.gds` and renders `doc/core_layout.png` |
| `make crossings` | runs the pulse, dc, loop and startup benches at the eight crossings and writes `doc/crossings.rst`; outside CI, about seven minutes with `CROSSINGS_JOBS=8` on eight cores |

`.ci/run` installs what is missing (make, ngspice, python3-venv), builds the
Python environment under `build/venv` and calls `make check` with an empty
HOME. A whole run takes about 25 minutes on eight cores, most of it in the
benches that simulate the extracted core.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.8 V |
| VDDD | supply | discriminator output buffer supply, 1.8 V |
| VSS | supply | ground and substrate |
| IN | input | sensor pad |
| INJ | input | test-charge input, 100 fF to IN |
| VTH | input | threshold voltage, filtered on chip to VREF |
| OUT | output | discriminator output, CMOS on VDDD, high while FOL is above VREF |
| RF1, RF0 | input | feedback resistor code |
| IB1, IB0 | input | boost current code |
| HYS1, HYS0 | input | hysteresis code |

Every setting bit drives switch gates directly and must be held at VSS or
the supply.

| Setting | Code 0 | Code 1 | Code 2 | Code 3 | Default |
|---|---|---|---|---|---|
| Rf (RF1 RF0) | 20 kohm | 10 kohm | 5.7 kohm | 4.4 kohm | 2 |
| I1 and I2 (IB1 IB0), times the default | 1.0 | 1.33 | 1.67 | 2.0 | 0 |
| Hysteresis (HYS1 HYS0) | 0.016 to 0.067 mV | 0.20 to 0.32 mV | 0.37 to 0.56 mV | 0.56 to 0.83 mV | 1 |

Mn1 also carries the large-hit pull-up's rest current of about 150 uA, so
its current is 0.529 mA at code 0 (tt). The hysteresis ranges span the four
corners. Both come from the run above.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block: bias, tia, follower, core, vth_filter, discriminator, frontend |
| `benches/` | ngspice decks: pulse, dc, noise, jitter, power, startup, burst, the ladder template of the model bench, and the board models |
| `gougetiming/` | Python that reads raw files and measures the benches' figures, the Landau sample, the charge ladder and the loop bench |
| `tests/` | pytest cases of the measurement code, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `crossings/` | the configuration of the crossings, the generator of `doc/crossings.rst` and its tests |
| `layout/` | the klayout.db script that draws the core, and the script that renders it |
| `doc/` | design review, porting note, design notes, crossings, attempts at missed limits, the layout picture |
