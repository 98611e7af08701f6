Design review
=============

The plan of the front end was reviewed before any design work by reviewers
who had only the specification and the plan. They worked concrete cases by
hand, with no simulation. A second reading of the plan found two more cases
(S1 and S2). Each case below held for the plan as it was written, and each is
answered by the circuits and benches listed. Figures quoted here come from
``signoff run signoff/frontend.toml`` (signoff 1.6c), run on 2026-12-23
after the changes for F1 to F14, with the drawn core as extracted and the
other blocks as schematics, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ss_cold IN rests near 0.8 V, so an Rf switch with its body on the
       substrate has almost no overdrive at 1.62 V; the default branch
       opens and the noise and the 4.4 kohm phase margin are lost.
     - blocks output_noise and tia_phase_margin
     - The Rf and Cf2 switches are nfet_01v8_lvt in an isolated p-well tied
       to IN. With an lvt Mn1 their lowest overdrive is 0.331 V at ss_cold
       with ib 0 and 0.292 V with ib 3 (see F2).
     - pulse bench: DC transimpedance of every code (rows ``rf_code0`` to
       ``rf_code3``, within 10% of the code's nominal value with the kit
       resistor of the corner); dc bench: each switch's overdrive (rows
       ``switch_rf0_overdrive``, ``switch_rf1_overdrive``,
       ``switch_cf2_overdrive``, at least 0.25 V), at every corner
   * - R2
     - Templates that stop at 200 fC leave large Landau draws to an
       unstated extrapolation, and above about 430 fC Mn1 cuts off.
     - blocks time_walk_residual
     - The input clamp and the pull-up keep the TIA in its loop for any hit
       (see F1). The model bench runs a ladder of 20 charges from 6 fC to
       60 pC and takes the 20,000 quantiles of the Landau distribution above
       6 fC, whose largest is 51 pC; it fails on a charge outside the ladder.
     - rows ``ladder_residual`` and ``ladder_fires``; pytest on the sample
       and on a charge outside the ladder; the model's own rows are pending
   * - R3
     - A dead bias passes rows that only have a maximum, and one supply
       ramp with a 1 uA criterion cannot show a start-up fault.
     - a row that cannot fail
     - Every bench that starts from an operating point prints the supply
       and Mn1 currents, bounded on both sides. The startup bench runs ramps
       of 10 ns, 1 us and 10 us and compares the reference with an operating
       point on the conducting branch; a reference more than 10% off counts
       as not started and reads a failing settle time.
     - rows ``supply_current_*``, ``mn1_current_*``,
       ``bias_current_startup``, ``startup``, ``startup_10ns``,
       ``startup_1us``; fault ``startup_disabled``
   * - R4
     - At ss_cold a long PMOS input pair tops out below the FOL baseline,
       which also rises with the I2 code.
     - blocks function at ss_cold
     - The first pair has its n-well on its tail and L = 0.15 um, and the
       follower sink follows the IB code (see S2).
     - rows ``sink_vds``, ``tail_margin`` and their ``_ib3`` twins. The
       pair leaves its input range exactly when its tail source leaves
       saturation, so the tail margin (VSD above VDSAT, at least 50 mV)
       stands for the range.
   * - R5
     - A large hit kicks VREF through the pair's gate capacitance, and the
       200 ns filter keeps most of it when the next small hit arrives.
     - degrades margin
     - Budget of 0.2 mV 25 ns after a 1 pC hit. With 200 kohm and 6 pF
       on VREF the kick is 0.010 to 0.011 mV. The following 6 fC hit moves
       by +0.3 to -17.1 ps over the corners, from what the filtered VBP,
       VBN and VREF lines keep after the hit
       (doc/attempts/burst_toa_shift.rst).
     - burst bench: rows ``burst_vref_kick`` and ``burst_toa_shift_1pc``
       (both met)
   * - R6
     - At 20 kohm with the highest I2 at ff_cold a fixed Cf gave under 45
       degrees; the plan also had the effect of Co on Q reversed.
     - blocks tia_stability
     - Cf is always present, Cf2 is switched in while RF1 is 0, and no Co
       is added beyond OUT's own capacitance.
     - loop bench over all 16 Rf and I2 codes at every corner
       (``tia_stability``); the Cf2 fault was dropped (F3)
   * - R7
     - The two-pole model gives 1.65 to 1.84 mV/fC for the real 1.5 ns
       pulse, not the 2.1 of an impulse.
     - degrades margin
     - Gain is taken from the pulse bench at every corner. It is 1.583 to
       1.645 mV/fC on the extracted core, lowest at ss_cold; the crossings
       are in doc/crossings.rst.
     - ``charge_gain`` at every corner; on the extracted core once drawn
   * - R8
     - Mirrored currents fall to about two thirds at ss_cold, which would
       take a hysteresis set by a fixed current outside 0 to 1 mV.
     - hysteresis out of its range
     - The hysteresis is a switched share of a tail current, and the gain
       stages are set by ratios.
     - row ``hysteresis_code3`` (at most 1 mV, every corner)
   * - R9
     - The loads and the mirrored reference noise on the bias lines push
       the FOL noise to 0.92 to 1.10 mV.
     - blocks output_noise at the upper estimate
     - Every bias line into the core has an RC filter with its corner
       under 1 MHz. The noise bench prints the shares of Mn1, the loads
       and the bias lines from ngspice's per-device summary.
     - noise bench figures ``noise_share_*_pct`` and
       ``noise_loads_bias_of_mn1_pct``
   * - R10
     - The model's jitter and the transistor estimate were the same
       computation, so the agreement row read 0% whatever happened.
     - a row that cannot fail
     - The transistor reference is to be taken at the discriminator output
       from runs at VTH plus and minus 1 mV.
     - pending: ``model``, ``fault_model``
   * - S1
     - The planned limiter joins OUT to IN, so its current comes from I1
       (0.1 mA) while a 1 pC hit peaks at 1.3 mA. Mn1 cuts off and TOT
       grows as Q/I1, too steeply for one cubic to follow.
     - blocks time_walk_residual after layout
     - The supply carries a large hit's charge. The first fix, an lvt
       device from VDDA to IN gated by OUT, still let large hits walk late
       (F1). It is replaced by the bias-gated input clamp, which draws the
       hit's current from VDDA.
     - model bench: every ladder charge to 60 pC fires once and TOT
       at 60 pC is 10.7 to 19.7 ns over the corners (rows ``ladder_fires``,
       ``ladder_residual``); burst bench
   * - S2
     - The follower had only VBN, so its sink could not follow the I2 code,
       and every firing row ran at ib = 0.
     - blocks function at the highest I2 setting
     - The follower has IB1 and IB0 pins that switch extra sink units,
       and the I2 steps above the default are smaller (Mn1 carries 1.0,
       1.33, 1.67 and 2.0 times its default current), so the FOL baseline
       moves by about 22 mV over the four codes.
     - rows ``function_ib3``, ``sink_vds_ib3`` and ``tail_margin_ib3`` at
       every corner

Review of the first cut
-----------------------

The first cut was reviewed again by runs on copies of it: a charge ladder
to 20 pC, the pulse and loop benches at eight crossings, the start-up
bench at the corner supplies and experiments with Cf2 removed. The cases
below held for the first cut, and each is answered as listed. Figures come
from the same run as above, or from ``make crossings`` of the same day
where a crossing is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - Above 200 to 500 fC IN was driven below ground, Cf dragged OUT down
       and TOA came back late by up to 8.3 ns while TOT went flat, so the
       cubic fit left 13 to 42 ps.
     - blocks time_walk_residual
     - A bias-gated lvt clamp from VDDA holds IN for any hit up to 60 pC,
       and a PMOS pull-up whose gate follows IN through a MIM capacitor
       drives OUT while Mn1 is cut off. The OUT-gated limiter is removed.
       TOA keeps falling with charge while TOT saturates, and TOA at 60 pC
       is earlier than at 50 fC at every corner.
     - rows ``ladder_residual`` (3.9 to 9.2 ps on the extracted core) and
       ``ladder_fires``; burst bench
   * - F2
     - The switch overdrive fell under 0.25 V at ss_cold with ib 3 and at
       two crossings, and the rows were judged at ib 0 only.
     - degrades margin
     - The rows are judged at ib 0 and 3. Mn1 and the bias multiplier are
       lvt at L = 0.25 um, which lowers IN by about 70 mV, the switches are
       longer and the follower wider. The lowest overdrive is 0.292 V at
       ss_cold with ib 3 (doc/attempts/switch_overdrive.rst). The lvt
       multiplier raised the baseline spread over its 5 mV row until the
       pull-up's bias was moved to the VBN diode; it is 4.1 mV
       (doc/attempts/baseline_spread.rst).
     - rows ``switch_*_overdrive`` on the dc bench; ``make crossings``
   * - F3
     - With Cf at 196 fF the planned Cf2 fault could not fail any row.
     - a fault that cannot be caught
     - The Cf2 fault is dropped.
     - none needed
   * - F4
     - Only hysteresis code 3 was judged, with a minimum of 0.
     - a row that cannot fail
     - Every code is judged with ranges that tell them apart. Two supply
       crossings missed code 3's range, mended by longer hysteresis shares
       (doc/attempts).
     - rows ``hysteresis_code0`` to ``hysteresis_code3``
   * - F5
     - The loop bench rebuilt the core by hand.
     - a row judged on another netlist
     - The loop bench is a command bench that flattens the core's own
       netlist, from the supplied cells or the extracted core, and splits
       the amplifier input (Mn1's gate and the pull-up's coupling
       capacitor) from IN.
     - rows ``tia_phase_margin``, ``tia_stability``; pytest on a
       hierarchical and a flat netlist
   * - F6
     - The start-up bench ran the bias alone on ideal loads, with a deck
       parameter that the corner shadowed.
     - a row judged on a stand-in load
     - It runs the whole front end, judges FOL within 1 mV, and sets no
       supply of its own.
     - rows ``startup``, ``startup_10ns``, ``startup_1us``; fault
       ``startup_disabled``
   * - F7
     - The jitter estimate left out the discriminator's own noise.
     - a figure that leaves out a term
     - The discriminator's noise, referred to FOL by its stage-3 gain, is
       added in quadrature, and both are printed.
     - jitter bench figures ``vn_fol_mv``, ``vn_disc_mv``
   * - F8
     - The Rf reference resistor was shorter than the branch, junction
       perimeters followed two conventions, and numpy 1.26 was allowed.
     - degrades trust in a figure
     - The branches and the reference are drawn alike, every MOSFET follows
       one perimeter convention, and numpy 2 is required.
     - rows ``rf_code0`` to ``rf_code3``; pytest in CI
   * - F9
     - Figures of the porting note came from scratch decks.
     - a figure with no run behind it
     - The porting note quotes the dc bench.
     - dc bench
   * - F10
     - Device probes void every run once the core is extracted.
     - blocks every row once the core is drawn
     - Benches that run on the core probe nets and board sources only. Mn1's
       current, gm/ID, the switch overdrives and the margins come from the
       dc bench, built from the schematic cells.
     - dc bench; supply-current rows on both sides for every bench
   * - F11
     - The 200 kohm VBP filter took 4 to 6 us to settle FOL.
     - the 2 us start-up rows fail
     - The VBP line settles in 0.22 us with the gates it feeds (0.26 us at
       ib 3), and the bias charges it from a 20 uA branch. A second
       start-up pull-up and a lift on VBNF while the bias is dead bring FOL
       within 1 mV in 0.77 to 1.43 us on the extracted core
       (doc/attempts/startup_10ns.rst).
     - rows ``startup_10ns``, ``startup_1us``
   * - F12
     - A random sample reached a median largest charge of 37 pC, and the
       first cut's seed only 8.9 pC.
     - a row that can pass when it should fail
     - The sample is the 20,000 quantiles above 6 fC, largest 51 pC, and
       the ladder reaches 60 pC.
     - model bench; pytest on the sample
   * - F13
     - Separate benches would simulate the same hits twice.
     - wastes time
     - One model bench runs the ladder once per corner and keeps FOL and OUT
       of each hit for the model.
     - model bench
   * - F14
     - A loop bench built from schematic cells loses the wiring of the
       drawn core.
     - degrades margin of tia_phase_margin
     - The loop bench reads whatever core netlist signoff supplies, now the
       extracted one, in which it finds Mn1's fingers in either diffusion
       order. The margin is 71.9 to 76.4 degrees at 4.4 kohm.
     - rows ``tia_phase_margin``, ``tia_stability`` on the extracted core


Review of the drawn core
------------------------

The front end with its drawn core was reviewed again by reading its
netlists and the waveforms of its sign-off run and by runs on copies of it.
The cases below held for the design as it landed before the DAC, and D1
and D3 for the plan of the DAC. Figures come from the sign-off run named
at the top of this page unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - A DAC window that starts at 0.19 V leaves the ss_cold baseline
       (0.165 V) out of reach, and a span set by a bias current times the
       string moves 0.69 to 1.18 times its typical value over the
       crossings while the baseline does not.
     - blocks function once the DAC drives VTH
     - The string sits in a res_high_po divider from VDDA to VSS, so its
       bottom and span are fixed shares of VDDA (0.054 and 0.182) and
       follow neither process nor temperature. The window then scales with
       VDDA/1.8 alone. Its limits come from the scanned baselines of the
       four corners and eight crossings at ib 0 and 3 (0.1653 to
       0.3316 V) with 4 sigma of the baseline spread below and 4 sigma
       plus 5 mV above.
     - dac bench at every corner: rows ``dac_bottom``, ``dac_top``,
       ``dac_step``, ``dac_code_step``, ``dac_monotonic``,
       ``dac_model_monotonic``, ``dac_model_agreement``,
       ``dac_function``; the same bench at the crossings in
       ``doc/crossings.rst``
   * - D2
     - The bias current rose 17 to 27% from 1.62 to 1.98 V, because XM2's
       drain followed VDDA and its DIBL moved the multiplier.
     - degrades margin; likely cause of the crossing miss of charge_gain
     - Cascodes on VBNC hold the drains of XM1 and XM2 together, the
       copies of XM1 with drains on PMOS diodes became cascoded or long
       VBN units, and the strong start-up pull-up turns off once VBNC is
       up. The start-up device now watches VBNC, because NG could float
       high with the cascodes off (``doc/design_notes.rst``).
     - dc bench: rows ``bias_supply_sensitivity`` (at most 5% at every
       corner) and ``bias_current_dc``; startup rows; attempt 5 in
       ``doc/attempts/charge_gain_crossing.rst``
   * - D3
     - With the DAC on VTH, VREF starts at 0 and charges through the
       filter and the string's tap resistance, while the start-up rows
       judged FOL alone.
     - a row that misses its case
     - The string's units are wide and short, so the tap resistance is
       about 50 kohm beside the filter's 200 kohm. The startup bench drives
       VTH from the DAC at the code 5 mV above FOL and judges VREF within
       one DAC step of its final value.
     - rows ``startup_vref_10ns``, ``startup_vref_1us``,
       ``startup_vref_10us`` (at most 20 us), ``dac_settle``,
       ``dac_carry_settle``
   * - D4
     - On the extracted core the noise shares read Mn1 0% and the bias
       98.9%, because extraction renumbers the core's devices.
     - a figure that reads zero where it cannot be measured
     - The noise bench holds a second copy of the front end built from the
       schematic leaf cells, with the bias-line filters as a cell of their
       own, and takes the shares from it. A group that matches no device
       fails the bench.
     - noise bench at every corner (figures ``noise_share_*_pct``);
       pytest with summaries that lack Mn1 or the follower
   * - D5
     - Hysteresis code 0 read -0.012 mV at ff with high passives.
     - a row that cannot fail at one end
     - The measurement was at fault. At code 0 OUT can toggle again
       within 10 ns of a slow crossing, and the bench took that second
       edge as the switching point on the way down. The post now takes the
       first flip on each side of VREF's peak and prints the edges of each
       ramp. The scan ramp is 8 mV with a 1 us hold, because the 6 mV
       triangle reached only 4 mV at VREF behind the filter.
     - rows ``hysteresis_code0`` (0 to 0.15 mV) and ``function_hys0`` at
       every corner; pytest on scans that chatter on either ramp
   * - D6
     - After 5 and 60 pC a 6 fC hit 25 ns after OUT falls arrives tens to
       hundreds of picoseconds late.
     - a limitation to state
     - No circuit change. The datasheet states the shift at each corner.
     - burst bench figures ``toa_shift_5pc_ps`` and ``toa_shift_60pc_ps``
       in ``doc/datasheet.md``

Review of the signed-off front end
----------------------------------

The front end with the model, the DAC and the datasheet (commit 428b080)
was reviewed by a clean-clone CI run, by its ladder, pulse and DAC
waveforms and plots, by the pulse, dc, loop, startup and dac benches at
the eight crossings on a copy, and by one more reading of the plan. E1 to
E3 held for the design as it landed, and E4 to E8 for the first version of
the plan's steps on CI time and on the next drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E1
     - CI took 49 min 42 s on 8 cores against the 30 minutes that CI aims
       at. The model bench ran its 20 ladder hits one after another
       (12.6 min a corner), and two planted faults reran it at every
       corner.
     - a requirement not met
     - The model bench shares its hits and its delay runs over three
       ngspice processes and ends each hit 15 ns after OUT falls (2 min 44 s
       to 3 min 9 s at ss_cold, against 12 min 19 s). The pulse and burst
       benches skip the Newton start that never converges, the pulse hits
       run on a 10 ps step, the start-up window is 22 us, and hysteresis
       code 1 is read from the default runs. Nothing was dropped. The
       figures before and after are in ``doc/design_notes.rst``.
     - ``time .ci/run`` on a clean clone, stated in the README
   * - E2
     - Four own rows missed at the crossings: the bias cell current
       (100.8 uA at ff, 1.62 V, 60 C), start-up after a 10 ns ramp (2.00
       and 2.13 us at ff, 1.62 V, hot and with high passives) and the bias
       current against the supply (5.03% at ss with low passives).
     - rows that miss their case
     - The bias was mended at each cause (``doc/attempts/bias_crossings.rst``,
       ``doc/design_notes.rst``): a weaker start-up release, so the
       start-up holds until VBNC is near its final value, and a VBPC stack
       of two devices in series at half the current. ``make crossings``
       runs its crossings side by side.
     - ``make crossings`` and ``doc/crossings.rst``
   * - E3
     - TOT fell from 331 to 531 fC at tt, so one TOT belonged to charges
       whose TOA differ by up to 72 ps, and the cubic's residual reached
       about 200 ps between 0.5 and 2 pC.
     - degrades the time-walk correction for hits in that range
     - Open. A sink on Mn1's drain driven by FOL made TOT rise at the four
       corners on a scratch copy, but it was not checked on every row in
       time for this design (``doc/attempts/tot_rise.rst``). The datasheet
       states, at each corner, the charges over which the residual exceeds
       50 ps.
     - row ``ladder_tot_rises`` (open in ``signoff/pending``); walk plot
       and its notes in ``doc/datasheet.md``
   * - E4
     - Moving ``model_agreement`` to a bench of its own would leave the
       locked row's figure unprinted.
     - blocks a locked row
     - The row stays in the model bench, which was made faster instead.
     - model bench at every corner
   * - E5
     - A bench of only the hits that bracket 15 fC would compute a reduced
       model.
     - a row that checks something else
     - Not split (E4).
     - model bench at every corner
   * - E6
     - Once the bias is drawn, faults that patch only ``circuits/bias.spice``
       leave the extracted netlist unpatched.
     - a fault that stops being caught
     - Not met yet: the bias is not drawn. A fault in a drawn block must
       patch its layout script too and rebuild the GDS.
     - the faults of ``signoff/frontend.toml`` once a patched block is drawn
   * - E7
     - The dc and startup benches read the discriminator's and the bias's
       devices by name, which extraction renumbers.
     - blocks the startup row and eleven dc rows once those blocks are drawn
     - Not met yet: those blocks are not drawn. Such a bench will take a
       schematic copy under a name that is no listed cell, as the noise
       bench does.
     - the dc and startup benches once those blocks are extracted
   * - E8
     - The first CI plan still came to 32 to 35 minutes, and 37 to 40 once
       three more blocks are extracted.
     - a requirement not met
     - The model bench's faults now fill the idle cores, and the run was
       timed after the changes.
     - ``time .ci/run`` on a clean clone, stated in the README
   * - E9
     - The datasheet implied that one threshold scan serves every temperature
       and supply, and did not state the Landau sample of the time-walk rows.
     - misleads a user
     - The datasheet's Operation section and conditions table state both.
     - ``doc/datasheet.md``
