# gougetiming LGAD timing front end datasheet

gougetiming is the analog front end of one pixel of an LGAD timing readout
chip, on SKY130 at 1.8 V. A shunt-feedback transimpedance amplifier (TIA)
turns the sensor's charge into a voltage pulse, an nfet_01v8_lvt source
follower shifts that pulse down to FOL, and a leading-edge discriminator
compares FOL with a filtered threshold. OUT is high while FOL is above the
threshold. Its rising edge is the time of arrival (TOA) and its width is the
time over threshold (TOT), which a TDC outside this IP digitises and which
you use to correct the time walk of TOA. A 10-bit resistor-string DAC sets
the threshold. The architecture follows the ETROC0 front end of *The Analog
Front-end for the LGAD Based Precision Timing Application in CMS ETL*
(Section III).

The sections marked by comments below are written by `doc/datasheet.py` from
a run of `signoff`. You should not edit them by hand, because `make datasheet`
writes them again.

## Block diagram

```
             D9..D0 ──[ dac: 1024 res_high_po units, switch tree ]──┐
                                                                   VTH
                                                                    │
                                            [ vth_filter: 200 kohm, 6 pF ]
                                                                    │ VREF
 LGAD 3.4 pF ── IN ─┬─[ TIA: Mn1, cascodes, Rf ∥ Cf, clamp ]─ OUT ─[ lvt follower ]─ FOL ─[ discriminator ]── OUT
                    │      (drawn core)                                                 3 gain stages,
 INJ ──── 100 fF ───┘                                                                   comparator with
                                                                                        hysteresis, buffer
        [ bias: beta multiplier on res_high_po, start-up, mirrors ] ── bias voltages to every block
```

The TIA, the follower, the injection capacitor and the bias-line filters form
the drawn core (`layout/core.py`). The bias, the threshold filter, the
discriminator and the DAC are schematics.

## Pins

| Pin | Direction | Supply domain | Description |
|---|---|---|---|
| VDDA | supply | VDDA | analog supply, 1.8 V |
| VDDD | supply | VDDD | supply of the discriminator's output buffer, 1.8 V |
| VSS | supply | | ground and substrate |
| IN | input | VDDA | sensor pad |
| INJ | input | VDDA | test-charge input, 100 fF to IN |
| VTH | input | VDDA | threshold, driven by the DAC and filtered on chip to VREF |
| OUT | output | VDDD | discriminator output, CMOS, high while FOL is above VREF |
| RF1, RF0 | input | VDDA | feedback resistor code |
| IB1, IB0 | input | VDDA | boost current code |
| HYS1, HYS0 | input | VDDA | hysteresis code |
| D9 to D0 | input | VDDA | DAC code, D9 the most significant bit, code 0 the bottom of the string |

Every setting bit and DAC bit drives switch gates or a local inverter
directly, so you must hold it at VSS or VDDA. There is no logic and no
register in the IP.

## Settings

| Setting | Code 0 | Code 1 | Code 2 | Code 3 | Default |
|---|---|---|---|---|---|
| Rf (RF1 RF0) | 20 kohm | 10 kohm | 5.7 kohm | 4.4 kohm | 2 |
| I1 and I2 (IB1 IB0), times the default | 1.0 | 1.33 | 1.67 | 2.0 | 0 |
| Hysteresis (HYS1 HYS0) | 0 to 0.15 mV | 0.15 to 1 mV | 0.15 to 1 mV | 0.5 to 1 mV | 1 |

The hysteresis limits are those of the rows `hysteresis_code0` to
`hysteresis_code3`, and their figures at each corner are in the table of
design rows below. The Rf values are nominal. Rows `rf_code0` to `rf_code3`
give the DC transimpedance of each code against them.

## Operating conditions

| Quantity | Range |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V |
| Temperature | -30 to 60 C |
| Sensor | 3.4 pF, current pulse with a 500 ps rise and a 1 ns fall |
| Charge | 6 fC up, Landau with most probable value 15 fC and FWHM 5.1 fC; fires and recovers up to 60 pC |
| Threshold | 5 mV above the FOL baseline, found by a threshold scan at the present temperature and supply |

The figures below are simulated at four corners. Each pairs a process with
the supply, temperature and passives that stress it most.

| Corner | Process | Supply | Temperature | res_high_po, cap_mim_m3_1 |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -30 C | high |
| ss_hot | ss | 1.62 V | 60 C | high |
| ff_cold | ff | 1.98 V | -30 C | low |

The testbenches drive VTH through 1 kohm, INJ through 50 ohm and each setting
bit through 1 kohm, feed each supply through 2 ohm with 1 nF beside the pin,
and load OUT with 20 fF.

## Operation

After power-up the bias starts by itself and FOL settles within the figures
of the start-up rows. You then find the FOL baseline with a threshold scan
(the DAC code at which OUT toggles with no hit) and set the code 5 mV above
it, which calibrates out the discriminator's offset. The FOL baseline moves
with temperature and VDDA, and the DAC's output, a fixed share of VDDA, does
not follow it. The 5 mV margin therefore holds only at the temperature and
supply of the scan, so you must scan again whenever either has changed. Every
hit from 6 fC up then fires OUT exactly once.

TOA falls with charge and TOT rises with it, so a third-order fit of TOA
against TOT, taken once for the pixel, removes the time walk. The time-walk
figures (rows `time_walk_residual` and `ladder_residual`) are taken over a
Landau distribution of most probable value 15 fC and FWHM 5.1 fC
(`scipy.stats.landau`, scale 2 fC), using its 20,000 quantiles above 6 fC.
The residual grows with the width of the distribution, because its largest
values lie in the tail. The figures hold for that sample alone.

Rf sets the gain and, with Cf, the pulse shape. The IB code raises I1 and I2
up to twice their default, and the stretch row `le_jitter_15fc_high_power`
gives the jitter at its highest setting.

The DAC's string hangs in a resistor divider from VDDA, so its range is a
fixed share of VDDA: code 0 at 0.054·VDDA and a span of 0.182·VDDA, with one
step of about 0.178 mV per volt of VDDA. The range does not follow process
or temperature, and it covers the FOL baseline at every corner, crossing and
IB code with the mismatch spread to spare. The threshold filter and the
string's tap resistance (40 to 63 kohm) settle VREF in under 16 us after a
full-scale code step. At the mid-scale carry (511 to 512) VREF moves by up
to about 1 mV for a few microseconds before it settles, so you should let it
settle before you count hits. Hysteresis code 0 gives almost no hysteresis,
and on a slow threshold scan OUT can toggle more than once within 10 ns of
the switching point. Use code 1 or above for scans.

## Performance

Each row below is held by signoff to the limit given beside it. A blank cell
means that the row is not judged at that corner (power and the mismatch rows
are judged at tt only) or that the run does not cover it. A figure marked
"(missed)" lies outside the limit. The Settings column names the codes at
which a row is run, and "default" means Rf code 2, IB code 0 and hysteresis
code 1.

The Source column says what was simulated. "extracted core, schematic
discriminator" is the whole chain with the core as Magic extracts it, with its
capacitance, and every other block as a schematic with estimated wire
loads. "extracted core" is the TIA loop or the
core alone on its extracted netlist. "schematic" is a bench built from
schematic cells alone, and "model" is the Python model, which takes its
parameters from the block runs of the same corner. Note that signoff's own
table labels every row "on the schematic", because some cells of every bench
are schematics.

The jitter rows are estimates, because ngspice's devices are silent in a
transient. The integrated output noise (vn, from `.noise`) is divided by the
slope of FOL at the threshold (dV/dt), and the discriminator's input-referred
noise is added in quadrature. That slope leaves out the discriminator's own
walk with overdrive. Taken at OUT instead, as vn times dTOA/dVTH from two
runs at VTH 1 mV above and below the threshold, the 15 fC estimate reads
34.9 ps at tt (model bench of the run below, `le_jitter_transistor_15fc_ps`),
against 28.1 ps for `le_jitter_15fc`. The model's own figure is within 0.2%
of it, which is the `model_agreement` row.

The run that made the tables:

<!-- run: written by doc/datasheet.py -->
| Folder | Command | Written | Version | Verdict | Corners | Extracted cells | Schematic cells |
|---|---|---|---|---|---|---|---|
| `build/signoff/frontend` | signoff run | 2026-12-23 19:48 UTC | 1.6c (report.json) | OPEN | tt, ss_cold, ss_hot, ff_cold | core | bias, bias_filters, dac, discriminator, follower, tia, vth_filter |
<!-- end of run -->

### Specification rows

Stretch rows are printed and gate nothing.

<!-- specification rows: written by doc/datasheet.py -->
| Row | Limit | Settings | tt | ss_cold | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `charge_gain` | at least 1.5 mV/fC | default | 1.67 | 1.652 | 1.647 | 1.597 | extracted core, schematic discriminator | met |
| `output_noise` | at most 1 mV | default | 0.4954 | 0.4254 | 0.5025 | 0.4373 | extracted core, schematic discriminator | met |
| `le_jitter_15fc` (estimate) | at most 50 ps | default | 28.06 | 25.68 | 31.27 | 23.26 | extracted core, schematic discriminator | met |
| `tia_phase_margin` | at least 55 deg | default | 73.15 | 71.59 | 72.57 | 74.87 | extracted core | met |
| `function` | at least 1 | default | 1 | 1 | 1 | 1 | extracted core, schematic discriminator | met |
| `time_walk_residual` | at most 10 ps | default | 6.257 | 8.595 | 8.267 | 4.851 | model | met |
| `power` | at most 3.5 mW | default | 2.134 |  |  |  | extracted core, schematic discriminator | met |
| `model_agreement` | at most 15 % | default | 0.1852 | 0.08851 | 0.05231 | 0.1709 | model | met |
| `threshold_noise` | at most 0.1 mV | default | 0.02653 | 0.02252 | 0.02631 | 0.02536 | schematic | met |
| `function_typical` | at least 1 | default | 1 |  |  |  | extracted core, schematic discriminator | met |
| `function_mismatch` | at least 1 | worst of 20 samples | 1 |  |  |  | extracted core, schematic discriminator | met |
| `tia_stability` | at least 45 deg | default | 73.15 | 71.59 | 72.57 | 74.87 | extracted core | met |
| `startup` | at most 10 us | default | 0.04191 | 0.03 | 0.05 | 0.03 | extracted core, schematic discriminator | met |
| `le_jitter_6fc` (estimate) | at most 100 ps | default | 56.83 | 52.7 | 64.22 | 48.22 | extracted core, schematic discriminator | met (stretch) |
| `le_jitter_15fc_high_power` (estimate) | at most 30 ps | ib 3 | 26.86 | 24.12 | 29.28 | 22.79 | extracted core, schematic discriminator | met (stretch) |
<!-- end of specification rows -->

### Design rows

These rows belong to the project and answer the design review. They bound the
margins, currents and corner cases that the specification's rows rely on.

<!-- design rows: written by doc/datasheet.py -->
| Row | Limit | Settings | tt | ss_cold | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `rf_code0` | at least -10 %, at most 10 % | default | -1.595 | -1.388 | -1.495 | -1.818 | extracted core, schematic discriminator | met |
| `rf_code1` | at least -10 %, at most 10 % | default | -1.499 | -1.2 | -1.164 | -1.893 | extracted core, schematic discriminator | met |
| `rf_code2` | at least -10 %, at most 10 % | default | -0.9576 | -0.5477 | -0.4776 | -1.422 | extracted core, schematic discriminator | met |
| `rf_code3` | at least -10 %, at most 10 % | default | -1.949 | -1.537 | -1.412 | -2.49 | extracted core, schematic discriminator | met |
| `switch_rf0_overdrive` | at least 0.25 V | ib 0 and 3 | 0.5633 | 0.2871 | 0.3751 | 0.7237 | schematic | met |
| `switch_rf1_overdrive` | at least 0.25 V | ib 0 and 3 | 0.5633 | 0.2872 | 0.3752 | 0.7236 | schematic | met |
| `switch_cf2_overdrive` | at least 0.25 V | ib 0 and 3 | 0.5829 | 0.3084 | 0.3965 | 0.7415 | schematic | met |
| `supply_current_pulse` | at least 0.5 mA, at most 2.5 mA | default | 1.185 | 0.8803 | 1.104 | 1.221 | extracted core, schematic discriminator | met |
| `mn1_current` | at least 0.2 mA, at most 1 mA | default | 0.5129 | 0.3867 | 0.4848 | 0.5271 | schematic | met |
| `bias_current_dc` | at least 30 uA, at most 100 uA | default | 80.59 | 62.8 | 76.5 | 81.53 | schematic | met |
| `bias_supply_sensitivity` | at least -5 %, at most 5 % | default | 2.958 | 3.075 | 2.816 | 3.292 | schematic | met |
| `supply_current_dc` | at least 0.5 mA, at most 2.5 mA | default | 1.165 | 0.8702 | 1.091 | 1.191 | schematic | met |
| `supply_current_noise` | at least 0.5 mA, at most 2.5 mA | default | 1.186 | 0.8824 | 1.105 | 1.25 | extracted core, schematic discriminator | met |
| `supply_current_jitter` | at least 0.5 mA, at most 2.5 mA | default | 1.186 | 0.8825 | 1.106 | 1.222 | extracted core, schematic discriminator | met |
| `supply_current_power` | at least 0.5 mA, at most 2.5 mA | default | 1.186 | 0.8803 | 1.104 | 1.222 | extracted core, schematic discriminator | met |
| `supply_current_loop` | at least 0.25 mA, at most 1.5 mA | default | 1.186 | 0.8803 | 1.104 | 1.222 | extracted core | met |
| `bias_current_startup` | at least 30 uA, at most 100 uA | default | 80.58 | 62.79 | 76.48 | 81.51 | extracted core, schematic discriminator | met |
| `startup_10ns` | at most 2 us | default | 0.9697 | 1.615 | 1.005 | 1.012 | extracted core, schematic discriminator | met |
| `startup_1us` | at most 2 us | default | 0.5684 | 1.265 | 0.634 | 0.6388 | extracted core, schematic discriminator | met |
| `startup_vref_10ns` | at most 20 us | default | 10.7 | 11.88 | 13.66 | 8.275 | extracted core, schematic discriminator | met |
| `startup_vref_1us` | at most 20 us | default | 10.26 | 11.46 | 13.21 | 7.854 | extracted core, schematic discriminator | met |
| `startup_vref_10us` | at most 20 us | default | 7.825 | 9.028 | 10.59 | 5.727 | extracted core, schematic discriminator | met |
| `ladder_residual` | at most 10 ps | default | 6.273 | 8.946 | 8.894 | 4.745 | extracted core, schematic discriminator | met |
| `ladder_fires` | at least 1 | default | 1 | 1 | 1 | 1 | extracted core, schematic discriminator | met |
| `ladder_tot_rises` | at least 1 | default | 0 (missed) | 1 | 0 (missed) | 1 | extracted core, schematic discriminator | open |
| `supply_current_model` | at least 0.5 mA, at most 2.5 mA | default | 1.185 | 0.8803 | 1.104 | 1.221 | extracted core, schematic discriminator | met |
| `burst_fires` | at least 1 | default | 1 | 1 | 1 | 1 | extracted core, schematic discriminator | met |
| `burst_vref_kick` | at most 0.2 mV | default | 0.01069 | 0.01052 | 0.01201 | 0.01037 | extracted core, schematic discriminator | met |
| `burst_toa_shift_0p2pc` | at least -20 ps, at most 20 ps | default | -6.776 | -5.503 | -6.825 | -6.829 | extracted core, schematic discriminator | met |
| `burst_toa_shift_1pc` | at least -20 ps, at most 20 ps | default | -15.51 | -3.956 | -16.15 | -15.24 | extracted core, schematic discriminator | met |
| `supply_current_burst` | at least 0.5 mA, at most 2.5 mA | default | 1.185 | 0.8803 | 1.104 | 1.221 | extracted core, schematic discriminator | met |
| `sink_vds` | at least 0.15 V | default | 0.2425 | 0.1651 | 0.2139 | 0.3051 | schematic | met |
| `sink_vds_ib3` | at least 0.15 V | ib 3 | 0.2563 | 0.1777 | 0.2272 | 0.3184 | schematic | met |
| `tail_margin` | at least 50 mV | default | 421.2 | 236.8 | 302.3 | 477.2 | schematic | met |
| `tail_margin_ib3` | at least 50 mV | ib 3 | 408.2 | 224.8 | 289.7 | 464.7 | schematic | met |
| `function_ib3` | at least 1 | ib 3 | 1 | 1 | 1 | 1 | extracted core, schematic discriminator | met |
| `hysteresis_code0` | at least 0 mV, at most 0.15 mV | hys 0 | 0.05605 | 0.06624 | 0.05213 | 0.01594 | extracted core, schematic discriminator | met |
| `function_hys0` | at least 1 | hys 0 | 1 | 1 | 1 | 1 | extracted core, schematic discriminator | met |
| `hysteresis_code1` | at least 0.15 mV, at most 1 mV | default | 0.2785 | 0.2536 | 0.2932 | 0.2379 | extracted core, schematic discriminator | met |
| `hysteresis_code2` | at least 0.15 mV, at most 1 mV | hys 2 | 0.5022 | 0.4155 | 0.5098 | 0.4577 | extracted core, schematic discriminator | met |
| `hysteresis_code3` | at least 0.5 mV, at most 1 mV | hys 3 | 0.7449 | 0.603 | 0.7422 | 0.7006 | extracted core, schematic discriminator | met |
| `baseline_spread` | at most 0.005 V | sigma of 20 samples | 0.003586 |  |  |  | extracted core, schematic discriminator | met |
| `dac_bottom` | at most 0.147 V | default | 0.09816 | 0.08817 | 0.08848 | 0.1076 | schematic | met |
| `dac_top` | at least 0.355 V | default | 0.4251 | 0.385 | 0.3807 | 0.4729 | schematic | met |
| `dac_step` | at most 0.4 mV | default | 0.3301 | 0.2997 | 0.2949 | 0.3689 | schematic | met |
| `dac_code_step` | at most 0.4 mV | default | 0.32 | 0.291 | 0.286 | 0.358 | schematic | met |
| `dac_monotonic` | at least 1 | default | 1 | 1 | 1 | 1 | schematic | met |
| `dac_model_monotonic` | at least 1 | default | 1 | 1 | 1 | 1 | schematic | met |
| `dac_model_agreement` | at most 0.5 LSB | default | 0.1498 | 0.1628 | 0.1992 | 0.1288 | schematic | met |
| `dac_settle` | at most 20 us | default | 12.1 | 14.85 | 15.63 | 9.182 | schematic | met |
| `dac_carry_settle` | at most 20 us | default | 2.259 | 3.688 | 3.899 | 1.638 | schematic | met |
| `dac_threshold_noise` | at most 0.1 mV | default | 0.02582 | 0.02195 | 0.02568 | 0.02468 | schematic | met |
| `dac_function` | at least 1 | default | 1 | 1 | 1 | 1 | schematic | met |
| `supply_current_dac` | at least 0.5 mA, at most 2.5 mA | default | 1.19 | 0.8845 | 1.108 | 1.228 | schematic | met |
| `dac_string_current` | at least 3 uA, at most 9 uA | default | 5.143 | 4.183 | 4.023 | 6.742 | schematic | met |
<!-- end of design rows -->

### Rows not met or open

<!-- open rows: written by doc/datasheet.py -->
- `ladder_tot_rises` (at least 1) is open, and its worst figure is 0 at tt. The open item reads: unmet: TOT falls between the 331 and 531 fC ladder hits at tt (by 0.064 ns) and at ss_hot (by 0.288 ns), model bench of the clean-clone CI run of commit 7324f98 (2026-12-23); the cause, I2 charging Mn1's drain while a hit cuts Mn1 off so that IN overshoots on its return and ends TOT early, was found on a scratch copy, and a drain sink driven by FOL made TOT rise at the four corners there, but that circuit had not been checked on every row and the drawn core when this list was written, so it is not in the design; one attempt of three is recorded in doc/attempts/tot_rise.rst.
<!-- end of open rows -->

### What each row measures

<!-- definitions: written by doc/datasheet.py -->
| Row | What it measures | Figure |
|---|---|---|
| `charge_gain` | Charge gain at the follower output, 15 fC, default settings (transistors) | `pulse.gain_mv_per_fc` |
| `output_noise` | Output noise at the follower, 10 MHz to 5 GHz, 3.4 pF at the input (extracted core) | `noise.vn_fol_mv` |
| `le_jitter_15fc` | Leading-edge jitter estimate at 15 fC (extracted core, schematic discriminator) | `jitter.le_jitter_15fc_ps` |
| `tia_phase_margin` | TIA phase margin at 4.4 kohm (transistors) | `loop.pm_4k4_deg` |
| `function` | Threshold 5 mV above baseline: each 6 and 15 fC pulse fires exactly once and TOT rises with charge (transistors) | `pulse.fires_ok` |
| `time_walk_residual` | Time-walk residual after TOT correction, noise-free unquantized times, Landau charges from 6 fC up (model) | `model.time_walk_residual_ps` |
| `power` | Front-end power, default settings, typical corner (transistors) | `power.power_mw` |
| `model_agreement` | Model 15 fC leading-edge jitter against the transistor estimate of the same corner | `model.agreement_pct` |
| `threshold_noise` | Threshold noise after the on-chip RC filter, 1 kHz to 5 GHz (transistors) | `noise.vn_vref_mv` |
| `function_typical` | Each 6 and 15 fC pulse fires exactly once and TOT rises with charge, typical corner (transistors) | `pulse.fires_ok` |
| `function_mismatch` | Each 6 and 15 fC pulse fires exactly once and TOT rises with charge, 20 mismatch samples at tt (transistors) | `pulse.fires_ok` |
| `tia_stability` | TIA phase margin at every Rf and I2 setting (transistors) | `loop.pm_worst_deg` |
| `startup` | Bias settled after a 10 us supply ramp from 0 V (transistors) | `startup.settle_us` |
| `le_jitter_6fc` | Leading-edge jitter estimate at 6 fC (stretch) | `jitter.le_jitter_6fc_ps` |
| `le_jitter_15fc_high_power` | Leading-edge jitter estimate at 15 fC with I2 at its highest setting (stretch) | `jitter.le_jitter_15fc_ps` |
| `rf_code0` | DC transimpedance at Rf code 0 against its nominal 20 kohm, with the kit resistor of the corner | `pulse.rf_error_pct_code0` |
| `rf_code1` | DC transimpedance at Rf code 1 against its nominal 10 kohm, with the kit resistor of the corner | `pulse.rf_error_pct_code1` |
| `rf_code2` | DC transimpedance at Rf code 2 against its nominal 5.7 kohm, with the kit resistor of the corner | `pulse.rf_error_pct_code2` |
| `rf_code3` | DC transimpedance at Rf code 3 against its nominal 4.4 kohm, with the kit resistor of the corner | `pulse.rf_error_pct_code3` |
| `switch_rf0_overdrive` | Overdrive of the RF0 branch switch while on | `dc.switch_rf0_overdrive_v` |
| `switch_rf1_overdrive` | Overdrive of the RF1 branch switch while on | `dc.switch_rf1_overdrive_v` |
| `switch_cf2_overdrive` | Overdrive of the Cf2 switch while on | `dc.switch_cf2_overdrive_v` |
| `supply_current_pulse` | Front-end supply current before the first hit | `pulse.idd_ma` |
| `mn1_current` | Mn1 current at rest, schematic cells | `dc.imn1_ma` |
| `bias_current_dc` | Bias cell supply current at the corner's supply, schematic cells | `dc.bias_ua` |
| `bias_supply_sensitivity` | Change of the bias cell supply current from 1.62 to 1.98 V, against its value at the corner's supply | `dc.bias_supply_sensitivity_pct` |
| `supply_current_dc` | Front-end supply current of the DC bench | `dc.idd_ma` |
| `supply_current_noise` | Front-end supply current of the noise bench | `noise.idd_ma` |
| `supply_current_jitter` | Front-end supply current of the jitter bench | `jitter.idd_ma` |
| `supply_current_power` | Front-end supply current of the power bench | `power.idd_ma` |
| `supply_current_loop` | Front-end supply current of the loop bench, default settings | `loop.idd_ma` |
| `bias_current_startup` | Bias supply current at the operating point of the start-up bench | `startup.idd_ua` |
| `startup_10ns` | FOL within 1 mV of its operating point after a 10 ns supply ramp, whole front end | `startup.settle_10ns_us` |
| `startup_1us` | FOL within 1 mV of its operating point after a 1 us supply ramp, whole front end | `startup.settle_1us_us` |
| `startup_vref_10ns` | VREF within one DAC step of its final value after a 10 ns supply ramp, DAC on VTH at the code 5 mV above FOL | `startup.vref_settle_10ns_us` |
| `startup_vref_1us` | VREF within one DAC step of its final value after a 1 us supply ramp, DAC on VTH at the code 5 mV above FOL | `startup.vref_settle_1us_us` |
| `startup_vref_10us` | VREF within one DAC step of its final value after a 10 us supply ramp, DAC on VTH at the code 5 mV above FOL | `startup.vref_settle_10us_us` |
| `ladder_residual` | Rms residual of a cubic fit of TOA on TOT over the Landau sample, from the transistor charge ladder (6 fC to 60 pC) | `model.transistor_residual_ps` |
| `ladder_fires` | Every ladder hit from 6 fC to 60 pC fires exactly once and recovers | `model.ladder_fires_ok` |
| `ladder_tot_rises` | TOT rises from each ladder charge to the next, 6 fC to 60 pC (model.tot_step_min_ns is the smallest step) | `model.tot_rises_ok` |
| `supply_current_model` | Front-end supply current of the ladder bench before its first hit | `model.idd_ma` |
| `burst_fires` | Hits of 0.2, 1, 5 and 60 pC, each followed by 6 fC 25 ns after OUT falls, and a lone 6 fC hit each fire exactly once | `burst.burst_fires_ok` |
| `burst_vref_kick` | VREF moved 25 ns after the 1 pC hit's OUT falls, against VREF before the hit (magnitude) | `burst.vref_kick_mv` |
| `burst_toa_shift_0p2pc` | TOA of a 6 fC hit 25 ns after a 0.2 pC hit's OUT falls, against a lone 6 fC hit | `burst.toa_shift_0p2pc_ps` |
| `burst_toa_shift_1pc` | TOA of a 6 fC hit 25 ns after a 1 pC hit's OUT falls, against a lone 6 fC hit | `burst.toa_shift_1pc_ps` |
| `supply_current_burst` | Front-end supply current of the burst bench before its first hit | `burst.idd_ma` |
| `sink_vds` | Follower sink VDS (the FOL baseline) | `dc.sink_vds_v` |
| `sink_vds_ib3` | Follower sink VDS at the highest I2 setting | `dc.sink_vds_v` |
| `tail_margin` | Discriminator input tail VSD above its VDSAT, so FOL stays inside the pair's range | `dc.tail_margin_mv` |
| `tail_margin_ib3` | Discriminator input tail margin at the highest I2 setting | `dc.tail_margin_mv` |
| `function_ib3` | Each 6 and 15 fC pulse fires exactly once and TOT rises with charge, highest I2 setting | `pulse.fires_ok` |
| `hysteresis_code0` | Input-referred hysteresis at hysteresis code 0 | `pulse.hysteresis_mv` |
| `function_hys0` | Each 6 and 15 fC pulse fires exactly once and TOT rises with charge, hysteresis code 0 | `pulse.fires_ok` |
| `hysteresis_code1` | Input-referred hysteresis at hysteresis code 1, the default setting | `pulse.hysteresis_mv` |
| `hysteresis_code2` | Input-referred hysteresis at hysteresis code 2 | `pulse.hysteresis_mv` |
| `hysteresis_code3` | Input-referred hysteresis at hysteresis code 3 | `pulse.hysteresis_mv` |
| `baseline_spread` | Standard deviation of the discriminator baseline (threshold scan) over 20 mismatch samples at tt | `pulse.baseline_v` |
| `dac_bottom` | DAC output at code 0, below the lowest FOL baseline by 4 sigma of its spread | `dac.dac_bottom_v` |
| `dac_top` | DAC output at code 1023, above the highest FOL baseline by 4 sigma of its spread and 5 mV | `dac.dac_top_v` |
| `dac_step` | Largest step over all codes of 100 strings drawn with the unit resistor's mismatch (model) | `dac.dac_step_max_mv` |
| `dac_code_step` | Largest step between neighbouring codes read on transistors (ends, mid-scale carry, scan and threshold codes) | `dac.dac_code_step_max_mv` |
| `dac_monotonic` | Codes read on transistors rise with the code | `dac.dac_monotonic` |
| `dac_model_monotonic` | Every code of 100 strings drawn with the unit resistor's mismatch lies above the one before (model) | `dac.dac_model_monotonic` |
| `dac_model_agreement` | Largest distance between the string model and the codes read on transistors | `dac.dac_model_error_lsb` |
| `dac_settle` | VREF within one DAC step of its final value after a full-scale code step (0 to 1023) | `dac.dac_settle_us` |
| `dac_carry_settle` | VREF within one DAC step of its final value after the mid-scale carry (511 to 512) | `dac.dac_carry_settle_us` |
| `dac_threshold_noise` | Threshold noise at VREF with the DAC driving the filter, 1 kHz to 5 GHz | `dac.vn_vref_mv` |
| `dac_function` | DAC on VTH at the first code 5 mV above the baseline scanned over its codes: each 6 and 15 fC pulse fires exactly once and TOT rises with charge | `dac.fires_ok` |
| `supply_current_dac` | Front-end and DAC supply current of the dac bench before the first hit | `dac.idd_ma` |
| `dac_string_current` | DAC supply current, nearly all of it the divider's | `dac.dac_idd_ua` |
<!-- end of definitions -->

## Recovery after large hits

A hit of several picocoulombs leaves the TIA and the follower recovering for
some time after OUT has fallen, so a small hit that follows soon after it
arrives late. The burst bench measures the TOA of a 6 fC hit that starts
25 ns after OUT of a large hit falls, against the TOA of a lone 6 fC hit.
After hits of 0.2 and 1 pC the shift is held within 20 ps by the rows
`burst_toa_shift_0p2pc` and `burst_toa_shift_1pc`. After 5 and 60 pC it is
larger, and no row gates it. The table gives it at each corner. It touches
only hits that follow one of the 0.026% of Landau hits above 5 pC within a
few tens of nanoseconds, and you should expect such a hit to carry the extra
delay below.

<!-- recovery: written by doc/datasheet.py -->
| Corner | TOA shift after 5 pC (ps) | TOA shift after 60 pC (ps) |
|---|---|---|
| tt | 40 | 70 |
| ss_cold | 143 | 176 |
| ss_hot | 83 | 123 |
| ff_cold | 17 | 35 |
<!-- end of recovery -->

## Plots

<!-- plots: written by doc/datasheet.py -->
![fol_pulses](plots/fol_pulses.png)

FOL above its baseline after the 6 and 15 fC hits of the pulse bench (default settings, threshold 5 mV above baseline).

![ladder](plots/ladder.png)

TOA and TOT against charge on the transistor ladder of the model bench.

![walk](plots/walk.png)

TOA against TOT on the transistor ladder, with the cubic fitted over the Landau sample, and the residual of each ladder hit against its charge. Most of the sample lies below 50 fC, so the rms over the sample is far smaller than the residual of the largest hits. Note that at tt the residual exceeds 50 ps from 6 to 6.99 fC (largest 76 ps), 335 to 754 fC (largest 114 ps), 989 to 2.29e+03 fC (largest 171 ps) and 6.33e+03 to 6e+04 fC (largest 184 ps). Note that at ss_cold the residual exceeds 50 ps from 211 to 650 fC (largest 102 ps), 830 to 2.54e+03 fC (largest 226 ps), 3.68e+03 to 4.92e+03 fC (largest 51 ps) and 6.22e+03 to 6e+04 fC (largest 185 ps). Note that at ss_hot the residual exceeds 50 ps from 6 to 6.11 fC (largest 52 ps), 270 to 771 fC (largest 181 ps), 936 to 2.34e+03 fC (largest 225 ps) and 4.16e+03 to 6e+04 fC (largest 216 ps). Note that at ff_cold the residual exceeds 50 ps from 6 to 6.99 fC (largest 76 ps), 356 to 621 fC (largest 67 ps), 915 to 1.87e+03 fC (largest 122 ps) and 1.01e+04 to 6e+04 fC (largest 149 ps).

![jitter_terms](plots/jitter_terms.png)

Jitter terms of the model against charge, summed in quadrature to the total. The leading- and trailing-edge terms are estimates, vn over dV/dt.

![dac](plots/dac.png)

Transfer and DNL of the threshold DAC from the model, with the codes simulated on transistors as points.

![core layout](core_layout.png)

The drawn core, as `make layout` renders `build/gds/core.gds` into `doc/core_layout.png`.
<!-- end of plots -->

## Drawn core

The core is signed off on its own by `signoff run signoff/core.toml`, which
runs DRC, LVS and extraction and holds the core's output noise with 3.4 pF at
IN to the specification's 1.0 mV.

<!-- core: written by doc/datasheet.py -->
The core's own sign-off run (`build/signoff/core`, 1.6c, written 2026-12-23 19:11 UTC) ends in SIGNOFF PASS.

| Check | Status | Items passed |
|---|---|---|
| lock | pass | 1 of 1 |
| drc | pass | 1 of 1 |
| lvs | pass | 1 of 1 |
| pex | pass | 1 of 1 |
| lef | n/a | 0 of 0 |
| spec | pass | 2 of 2 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | pass | 1 of 1 |

The area is 17,509 um2 (`core.area_um2`).

| Row | Place | Figure | Unit |
|---|---|---|---|
| `core_output_noise` | tt | 0.4967 | mV |
| `core_output_noise` | ss_cold | 0.4265 | mV |
| `core_output_noise` | ss_hot | 0.5039 | mV |
| `core_output_noise` | ff_cold | 0.4385 | mV |
<!-- end of core -->

## Regenerating this datasheet

`make datasheet` runs `doc/datasheet.py` on the last sign-off run
(`build/signoff/frontend` and `build/signoff/core`). It rewrites the marked
sections of this file, the results section of `README.md` and the PNGs in
`doc/plots/`. It stops with an error that names the file when an input is
missing or cannot be read. A plot of a part that is still on the open list
(`signoff/pending`) is replaced by a sentence that says so. You can also give
it the folders of one or more `signoff sim` runs:

```
python3 doc/datasheet.py build/datasheet/tt build/datasheet/ss_cold
```

The plots need matplotlib, which `requirements.txt` installs into
`build/venv`.
