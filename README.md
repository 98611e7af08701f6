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
resistors and stays between 38.9 and 41.4 at the four corners (dc bench of
the run below, `doc/porting.rst`), while the phase margin at 4.4 kohm
stays between 71.6 and 74.9 degrees (loop bench of the same run, on the
extracted core). Two cascodes hold the drains of the multiplier's pair at
the same voltage, so its current does not follow the supply: the bias
cell's current moves 2.8 to 3.3% from 1.62 to 1.98 V.

## Large hits

The Landau tail reaches tens of picocoulombs, and such a hit must still fire
once and early, with a TOT from which its TOA follows. Two devices keep the
TIA in its loop for any hit up to 60 pC. An lvt clamp from VDDA to IN, with
its gate 0.1 V above a copy of Mn1's rest VGS, carries the hit's current
from the supply once IN has fallen about 0.35 V. A PMOS pull-up at OUT, whose
gate follows IN through a 150 fF MIM capacitor, drives OUT up while Mn1 is
cut off, so OUT no longer slews on I1 against Cf. TOA then keeps falling
with charge and TOT saturates at 10.9 to 19.1 ns at 60 pC, depending on
the corner (model bench of the run below).

## Results

<!-- results: written by doc/datasheet.py -->
The table below is written by `doc/datasheet.py` from `build/signoff/frontend`, which signoff run (1.6c) wrote on 2026-12-23 19:48 UTC. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C), ss_hot (1.62 V, 60 C) and ff_cold (1.98 V, -30 C), and the run covers tt, ss_cold, ss_hot and ff_cold. The settings are the defaults unless a row names others. `doc/datasheet.md` gives every figure at every corner, the rows of the project's own and the plots.

| Row | Limit | tt | Worst (where) | Source | Status |
|---|---|---|---|---|---|
| `charge_gain` | at least 1.5 mV/fC | 1.67 | 1.597 (ff_cold) | extracted core, schematic discriminator | met |
| `output_noise` | at most 1 mV | 0.4954 | 0.5025 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_15fc` (estimate) | at most 50 ps | 28.06 | 31.27 (ss_hot) | extracted core, schematic discriminator | met |
| `tia_phase_margin` | at least 55 deg | 73.15 | 71.59 (ss_cold) | extracted core | met |
| `function` | at least 1 | 1 | 1 (tt) | extracted core, schematic discriminator | met |
| `time_walk_residual` | at most 10 ps | 6.257 | 8.595 (ss_cold) | model | met |
| `power` | at most 3.5 mW | 2.134 | 2.134 (tt) | extracted core, schematic discriminator | met |
| `model_agreement` | at most 15 % | 0.1852 | 0.1852 (tt) | model | met |
| `threshold_noise` | at most 0.1 mV | 0.02653 | 0.02653 (tt) | schematic | met |
| `function_typical` | at least 1 | 1 | 1 (tt) | extracted core, schematic discriminator | met |
| `function_mismatch` | at least 1 | 1 | 1 (tt sample 1) | extracted core, schematic discriminator | met |
| `tia_stability` | at least 45 deg | 73.15 | 71.59 (ss_cold) | extracted core | met |
| `startup` | at most 10 us | 0.04191 | 0.05 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_6fc` (estimate) (stretch) | at most 100 ps | 56.83 | 64.22 (ss_hot) | extracted core, schematic discriminator | met |
| `le_jitter_15fc_high_power` (estimate) (stretch) | at most 30 ps | 26.86 | 29.28 (ss_hot ib=3) | extracted core, schematic discriminator | met |
<!-- end of results -->

The drawn core is signed off on its own by `signoff run signoff/core.toml`
(2026-12-23): zero DRC errors in KLayout's and Magic's decks, an LVS match,
and an output noise at FOL of 0.43 to 0.50 mV over the four corners for
the core alone with 3.4 pF at IN. It is 117.98 by 148.41 um (17,509 um2), and
`make layout` draws it into `build/gds/core.gds` and renders
`doc/core_layout.png`.

![Layout of the core](doc/core_layout.png)

The configuration also holds rows of the project's own, which answer the
design review (`doc/design_review.rst`): the charge ladder, bursts of large
hits, the Rf codes, switch overdrives, supply and bias currents, the bias
current against the supply, DC margins, hysteresis codes, start-up of FOL
and VREF, the baseline spread and the DAC. `doc/datasheet.md` gives every
one of them at every corner, from the same run. The jitter rows are
estimates, the integrated output noise divided by the slope at the
threshold, as the specification defines them. The signoff report of a run
(`spec/table.md` and `spec/values.csv` in its folder) holds every figure at
every corner.

`make crossings` runs the pulse, dc, loop, startup and dac benches at
eight crossings outside CI, one `signoff sim` a crossing side by side, and
writes `doc/crossings.rst`, misses included. That page is still the one of
commit 428b080, because `make crossings` was not run again for this
circuit. For its bias the dc and startup benches were run at all eight
crossings and met every row (`signoff sim` of a copy, 2026-12-23), and
`signoff/pending` lists the rest of the crossings as not run.

## Sign-off and status

The project needs the `signoff` command, which runs every bench at every
corner and holds each figure to its limit. Only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
is on the list of open items, `signoff/pending`, which `make check` prints.
That list holds four items of the project's own: the row
`ladder_tot_rises`, because TOT still falls between the 331 and 531 fC
ladder hits at tt and ss_hot (`doc/attempts/tot_rise.rst`), a planted fault
that was meant to move the time-walk residual and does not, kept as a
listed miss, the crossings of this circuit, which were not run again, and
CI's time, which is not yet within its 30 minutes.

Four planted faults must be caught in every run. Each is a patch that the
run applies to a copy of the project, and each patch says in its first
lines that it is a deliberate test bug.

| Fault | Slip | Must fail |
|---|---|---|
| `startup_disabled` | the start-up device's gate tied to VSS | `startup` |
| `fault_model` | the pull-up's bias replica XP11 drawn 20 um wide instead of 8 um | `time_walk_residual` (model) |
| `model_drops_delay` | the model leaves out the discriminator's delay | `model_agreement` |
| `fault_layout` | the p-well of the Rf switches and the clamp tapped to VSS | LVS of the core |

There is no logic in this IP, so there is no OpenROAD flow and no logic
fault.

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
| `make crossings` | runs the pulse, dc, loop, startup and dac benches at the eight crossings, one `signoff sim` a crossing with `CROSSINGS_JOBS` of them at once (8 unless you set it), and writes `doc/crossings.rst` once all have ended; outside CI |

`.ci/run` installs what is missing (make, ngspice, python3-venv), builds the
Python environment under `build/venv` and calls `make check` with an empty
HOME. CI is not yet within the 30 minutes that it aims at. A whole run took
49 min 42 s on eight cores on a clean clone of commit 428b080
(2026-12-23). After the model, pulse, burst and startup benches were made
shorter (`doc/design_notes.rst`), `time .ci/run` on a clean clone of commit
4a0c838 with `../shared` beside it took 38 min 7 s on eight cores with
nothing else running (2026-12-23): 25 min 6 s for the specification rows
and 12 min 17 s for the three circuit faults. That run is the one the
results above come from. It exited 0, with SIGNOFF PASS for the core and
SIGNOFF OPEN for the front end, `ladder_tot_rises` the only item open and
every fault caught.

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

The threshold DAC is a block of its own (`circuits/dac.spice`, pins VDDA,
VSS, OUT and D9 to D0), whose OUT drives VTH. Code 0 is the bottom of its
string and D9 is the most significant bit.

Every setting bit and DAC bit drives switch gates or a local inverter
directly and must be held at VSS or the supply.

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
| `circuits/` | one hand-written subcircuit a block: bias, tia, follower, bias_filters, core, vth_filter, discriminator, dac, frontend |
| `benches/` | ngspice decks and templates: pulse, dc, noise, jitter, power, startup, burst, dac, the runs of the model bench, the schematic copy of the front end and the board models |
| `gougetiming/` | Python that reads raw files and measures the benches' figures, the Landau sample, the charge ladder, the model, loop and dac benches |
| `model/` | the Python model: FOL templates, the discriminator's delay table, the timing terms and the DAC's linearity |
| `tests/` | pytest cases of the measurement code and the model, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossings, the generator of `doc/crossings.rst` and its tests |
| `layout/` | the klayout.db script that draws the core, and the script that renders it |
| `doc/` | datasheet and its generator and plots, design review, porting note, design notes, crossings, attempts at missed limits, the layout picture |
