Design notes
============

Each failure met while the front end was designed, with its cause and the
fix. Runs named ``signoff sim`` used ``signoff/frontend.toml`` or a scratch
copy of it at the corner given. The figures of the entries on large hits,
the pull-up, the Rf branches, the VBP line, the loop and dc benches and the
extraction come from ``signoff sim`` runs of scratch copies of the circuits
on 2026-12-22 (schematic, with estimated wire loads), unless an entry names
another run; the extracted capacitances are read from the extracted core's
netlist of that day. The entries on the start-up device with an lvt
multiplier, the switch overdrive, the ladder residual with an lvt Mn1, the
longer follower, the rows lost on extraction, the bias held dead, the TOA
shift on the extracted core, the burst bench at ss_hot, the bias current
and the baseline spread came after the core was drawn. Their figures come from ``signoff sim`` runs of scratch
copies on the schematic without wire loads or on the extracted core, as
each entry or its file in doc/attempts/ says.

Bias
----

Reference 14% low at tt
   The first resistor length came from plain ngspice runs without the
   kit's HSPICE compatibility mode, which signoff sets and which changes
   the resistor's value. The reference read 8.6 uA instead of 10 uA. The
   length was set again from runs in the compatibility mode (27.5 um).

Slow start with VBP shared with the loop
   The core's filter capacitors on VBP, tied to VDDA, pushed current into
   the multiplier's own PMOS gate and held the reference near 8% of its
   value for about 1 us, then took about 3 us to settle. VBP now has a diode
   of its own, and the VBNC and VBPC stacks run at 5 uA to stay in budget.

Start-up stuck at ss_cold
   The start-up device first joined the loop's PMOS gate to the NMOS gate,
   which left a PMOS and an NMOS diode in series across 1.62 V with the
   reference at 1% of its value. The start-up device now pulls the PMOS gate
   to VSS.

Fatal model check on a long pull-up
   A pfet_01v8 of W 0.42 um and L 20 um fails the model's parameter check
   at the ss corner (negative Pclm). The start-up pull-up is two devices of
   L 8 um in series.

A dead start-up could pass
   An 8 us observation window gave a start-up that never started a settle
   time of 8 us, under the 10 us limit. Each ramp is now followed by 15 us,
   and a reference more than 10% from its target reads that full length.

Start-up device left on with an lvt multiplier
   Once the multiplier's pair became lvt, NG sat about 0.1 V lower, and the
   regular XS2 no longer pulled START down at ff_cold. XS1 stayed partly on
   and raised Mn1's current by 29%. XS2 is lvt now, like the device whose
   VGS drives it.

Bias current following the supply
   From 1.62 to 1.98 V the bias cell's current rose 17 to 27%, because
   XM2's drain was VBP, which follows VDDA, while XM1's drain was its own
   gate, and an L of 0.25 um has a large DIBL. Two NMOS cascodes on VBNC now
   hold both drains at the same 0.24 to 0.34 V. What was left came from
   copies of XM1 whose drains sit on PMOS diodes (XN4 for VBD, XN7 for
   VBPC) and from the start-up pull-up XS5, which drew 1 to 3 uA through
   XS2 once running. XN4 and XN11 are cascoded VBN units, XN7 is a long VBN
   copy, and XS5's gate is on VBNC. The change over the supply range is
   3.5 to 4.1% at the four corners (``signoff sim`` of the dc bench on a
   scratch copy, 2026-12-23, schematic cells).

Cascoded multiplier held dead
   With the cascodes gated by VBNC, XS2 still watched NG. At power-up XP1's
   leakage lifted NG to 0.76 V while VBNC was 0.08 V, so the cascodes were
   off and no current flowed, and XS2 held the start-up off. FOL ended
   0.42 V from its operating point at every corner (``signoff sim`` of the
   startup bench on a scratch copy, 2026-12-23). XS2 now watches VBNC, which
   rises only once VBP is pulled down, and start-up takes 0.8 to 1.7 us.

Start-up let go early at ff and 1.62 V
   After a 10 ns ramp FOL settled in 2.00 us at ff, 1.62 V, 60 C and in
   2.13 us at ff with high passives, against 2 us. XS2 pulled START low
   once VBNC reached about half its final value, and the multiplier, still
   at a fraction of its current and with its cascodes starved by the low
   VBNC, then pulled the 10 pF VBP line down on its own for another 0.5 to
   0.8 us. XS2 is now a weak device (W 0.42 um, L 4 um), so START holds
   until VBNC is 0.65 to 0.76 V, and the always-on pull-up is four devices
   in series so that its current stays small. doc/attempts/bias_crossings.rst
   gives the figures.

Bias cell over its current row at ff, 1.62 V, 60 C
   The cell's current goes as 1/(µR²) and is highest with ff transistors,
   low resistors and heat, where it read 100.8 uA against 100 uA. The VBPC
   stack now runs at 2.5 uA, each of its devices two of the former size in
   series, and the start-up pull-up draws 0.2 uA instead of 0.5 uA.

Bias current following the supply with low passives
   At ss with low passives the cell's current rose 5.03% from 1.62 to
   1.98 V. VBPC sits at 0.13 V there, so XN7 was in triode and its current
   rose 23% with the supply, and the always-on start-up pull-up, whose
   current flows through XS2, doubled. Halving both cut the rise to about
   4.1%. The rest follows the multiplier, whose XMC2 is close to triode
   there because VBP is only 0.35 V (a longer XMC1 and XMC2 made it worse).

TIA
---

Scratch runs 13% off in Mn1's current
   Plain ngspice runs without the kit's compatibility mode bin fingered
   devices differently from signoff's runs. Scratch runs now use the same
   ``ngbehavior=hsa`` setting.

Noise of 1.23 mV and 50 degrees at 4.4 kohm with Cf of 25 fF
   The pole of Rf with OUT's capacitance sat near the loop's unity-gain
   frequency. Cf is 196 fF, which lowers the noise faster than the slope,
   so the jitter improves, and its zero lifts the margin to 59 degrees.
   The cost is charge gain, which keeps at least 1.72 mV/fC.

Limiter idle in large hits
   The lvt limiter's threshold (0.45 to 0.5 V with its body on IN) is too
   high to conduct 0.3 V above the baseline, and the large Cf drags OUT down
   with IN, which delayed a large hit's leading edge by up to 40 ns and made
   TOT fall with charge. An lvt device from VDDA to OUT, gated by Mn1's
   drain, now lifts OUT in such a hit. With it TOT rises with charge from
   0.2 to 20 pC at every corner in scratch runs, although Mn1 still nearly
   cuts off above about 0.5 pC. The burst bench will measure this.

TOT falling from 1 to 2 pC at ff_cold
   A 10 um limiter refilled IN too fast. It is 4 um wide.

Late leading edges with a regular-threshold lift device
   A nfet_01v8 in place of the lvt lift device delayed large hits' leading
   edges to 15 to 34 ns at ss_cold. It is an lvt device.

Large hits late and TOT flat above 5 pC
   With the OUT-gated limiter, hits above 200 to 500 fC drove IN below
   ground (-3.8 V at 60 pC), Cf dragged OUT down, and TOA came up to 4.5 ns
   late at tt while TOT stopped rising. The cubic fit over the Landau sample
   left 26.5 ps at tt and 62.9 ps at ss_cold. A bias-gated input clamp
   (lvt, 400 um, gate 0.15 V, later 0.1 V, above Mn1's rest VGS) now
   carries the hit's current from the supply, and a PMOS pull-up whose gate follows IN through
   a MIM capacitor drives OUT while Mn1 is cut off. The OUT-gated limiter is
   gone. The transistor residual is 5.6 to 8.3 ps over the corners
   (``signoff run signoff/frontend.toml`` on 2026-12-22, schematic).

Input clamp alone left TOA late
   The clamp held IN within about 0.4 V but OUT still slewed on I1 alone
   against Cf, so TOA at 2 pC came 0.8 ns after TOA at 500 fC, and the
   residual stayed at 12 to 18 ps. The pull-up fixed the slew.

TOT falling with charge with the limiter kept
   With the pull-up driving OUT to the rail, the OUT-gated limiter refilled
   IN within 3 ns of a 20 pC hit, so TOT fell from 8.9 ns at 1 pC to 4.7 ns
   at 20 pC and overlapped the TOT of 15 fC hits. Removing the limiter left
   TOT saturating near 12 ns (tt) to 22 ns (ss_cold).

Charge gain of 1.27 mV/fC at ff_cold
   A 0.15 um pull-up at OUT carried about 80 uA at rest through DIBL, and
   its drain conductance set OUT's resistance, so the charge gain fell to
   1.27 mV/fC at ff_cold. Moving its drain under the I1 cascode restored
   the gain but let the cascode limit its current, and the residual rose to
   11 to 14 ps. The pull-up is now 120 um at L = 0.25 um with about 50 uA
   at rest, which keeps at least 1.62 mV/fC at every corner.

Loop bench blind to the pull-up
   The loop bench split only Mn1's gate from IN, so the pull-up's coupling
   capacitor closed a second loop around the probe. Its IN plate now moves
   with Mn1's gate.

Phase margin of 444 degrees
   The loop bench's phase had wrapped by a turn at one code. The phase at
   the crossing is now brought into (-360, 0] before the margin is taken.

Rf branches 1.9% long
   The fixed 20 kohm branch measured 20.38 kohm at tt, and the reference
   resistor of the Rf rows was drawn 0.4 um shorter than it. Both are now
   41.34 um, and the switched branches were shortened by the same share.

TOA of a small hit moved by a large hit 25 ns earlier
   Mn1's drain swings by about 1.3 V in a large hit and kicks the filtered
   VBP line through the gate-drain overlap of the I2 sources. The line was
   still 0.7 mV off 25 ns after OUT fell, which moved I1 and I2, the FOL
   baseline, and the next 6 fC hit's TOA by 37 to 53 ps. The VBP line now
   carries 10 pF with an 18 kohm resistor. The VBP diode is the beta
   multiplier's own 20 uA branch, which charges the line within the
   start-up budget.

Charge gain under 1.5 mV/fC with ff transistors and high passives
   The crossing with ff transistors and high res and cap read 1.491 mV/fC.
   Cf is now 188 fF instead of 196 fF, and the pull-up's rest current was
   raised from about 50 to 60 uA to win back the large-hit residual that a
   smaller Cf costs.

Switch overdrive short by 80 mV
   IN rests at Mn1's VGS, and the Rf and Cf2 switches had 0.172 V of
   overdrive at fs, 1.62 V, -30 C with ib 3. Mn1 and its copies in the bias
   are lvt at L = 0.25 um now, the switches are longer, and the follower is
   wider to keep FOL above its sink's 0.15 V. doc/attempts/switch_overdrive.rst
   gives the four attempts and their figures.

Ladder residual over 10 ps at ss_cold with an lvt Mn1
   With the lvt Mn1 the residual at ss_cold was 11.6 ps on the schematic
   without wire loads. Most
   of it came from 100 fC to 1 pC, where TOT grew slowly while TOA still
   fell. A larger pull-up coupling capacitor, a stronger lift device and a
   higher clamp gate changed little. More rest current in the pull-up
   (150 uA instead of 60 uA) keeps TOT growing through that range and gave
   7.7 ps. doc/attempts/ladder_residual.rst lists the attempts.

TOT falling between 331 and 531 fC
   TOT falls from the 331 fC ladder hit to the 531 fC one at tt (by
   0.064 ns) and ss_hot (by 0.288 ns) in the clean-clone CI run of commit
   7324f98, so one TOT there belongs to several charges. Runs on scratch
   copies point to I2 charging Mn1's drain while a hit cuts Mn1 off, so
   that IN overshoots on its return and TOT ends early. A sink on Mn1's
   drain driven by FOL made TOT rise at the four corners on a scratch copy,
   but it is not in the design yet, and the row ``ladder_tot_rises`` is
   open (doc/attempts/tot_rise.rst).

Follower
--------

Sink in triode at ss_cold
   A follower of W 40 um left FOL near 0.13 V at ss_cold. It is 160 um wide
   now, which puts FOL at 0.19 V there.

Longer follower lost FOL at ff
   A follower at L = 0.35 um gave back 35 mV of FOL at ss but cost 62 mV at
   ff_cold, because the short device's threshold falls with its 1.5 V of
   drain voltage and the longer one's does not. It stays at L = 0.15 um and
   is twice as wide.

Benches
-------

No hysteresis in DC sweeps
   In the kit's HSPICE compatibility mode, ngspice's DC sweeps restart each
   point by gmin stepping instead of following the branch of the previous
   point. The threshold scan read no hysteresis, a test latch showed its
   hysteresis reversed, and a sweep over the discriminator took 30 s. The
   pulse bench now bisects with operating points away from the switching
   point and finds both switching points from a transient ramp of VREF, as
   the chip's own scan does.

Vectors lost between analyses
   A vector made with ``let`` belongs to the plot that was current, so it
   could not be read after the next ``op``. Values that must survive an
   analysis are kept in control-language variables.

Per-device noise missing
   ngspice writes the per-device summary only when the noise analysis is
   given a points-per-summary count, and a ``save`` from an earlier
   analysis hides it. The noise runs come first and carry that count.

Joining subcircuit not supplied
   signoff supplies only the cells that are listed, so the core could not
   find ``tia``, which joins ``tia_amp`` and ``tia_feedback``. ``tia`` is
   listed with them.

Rf rows failing at the resistor corners
   The DC transimpedance was first held within 10% of the codes' typical
   values, which res_high_po's own corner spread of about 15% exceeds at
   ff_cold and ss_cold while the switches were healthy. Each code is now
   compared with its nominal value computed from a kit resistor of the same
   corner, drawn like Rf's fixed branch.

Test inputs left out of the repository
   The raw-file cases in ``tests/cases/`` matched the ignore rule for
   simulator output (``*.raw``), so a clean clone lacked them and the
   reader's tests could not run. The ignore file now keeps
   ``tests/cases/*.raw``, and the two hand-written cases are committed.

Start-up rows on the reference alone
   The start-up bench watched the bias reference with ideal R and C for the
   core's filters. It now runs the whole front end and watches FOL, and the
   200 kohm VBP filter, 0.7 us with the gates it feeds, took 3.1 to 3.9 us
   to settle FOL to 1 mV after a fast ramp. It is 60 kohm now, which keeps
   its corner under 1 MHz and settles within 1.4 us.

Junction perimeters in two conventions
   Multi-finger devices in the TIA gave perimeters below their width while
   the discriminator's included the gate edge. Every MOSFET now has
   diffusion strips 0.29 um long whose perimeter includes the gate edge.

Device probes void the dc bench on the extracted core
   The dc bench reached Mn1 and the switches through the core's instance
   path, which extraction renames. It now builds the front end from the
   schematic leaf cells under the same instance names, without the
   bias-line filters and Cinj, which carry no DC current.

Loop bench open on half of Mn1
   Magic lists half of Mn1's fingers with VSS as the first diffusion, so a
   split that looked for VSS as the source moved only eight of sixteen
   fingers and every margin read -999. Mn1's fingers and the pull-up are now
   matched in either diffusion order.

Rows lost on extraction
   The extracted core carries 99 fF on OUT, 283 fF on IN and 136 fF on D1,
   against 15, 30 and 5 fF of estimated wire load. The charge gain fell by
   about 10%, and the ladder residual at ss_cold, the TOA shift after a
   1 pC hit and the start-up after a 10 ns ramp missed. The core was
   redrawn with source and drain columns in local interconnect where they
   carry little current, no shields beside IN, a p-well fitted to each
   device of the input pocket and the capacitors next to it. IN, D1 and
   OUT now carry 183, 87 and 80 fF (extracted netlist of the redrawn core,
   2026-12-22). The start-up and the TOA shift have entries of their own.

Bias held dead after a fast ramp
   During a 10 ns ramp the 10 pF VBP line rose with VDDA, and START, whose
   weak pull-up fought XS2, stayed at a few hundred millivolts. XS1 drained
   the line so slowly that the multiplier idled for up to a microsecond,
   and VBNF, which starts at VSS, then took its own filter time to arrive.
   XS5 now helps pull START up, and XSN lifts VBNF from VDDA while VBPC
   shows the bias dead. doc/attempts/startup_10ns.rst gives the figures.

TOA shift after a 1 pC hit on the extracted core
   Holding one line at a time in a copy of the extracted netlist showed
   the filtered VBP line, VBNF, the pull-up's gate and VREF each leaving a
   few picoseconds. What a filter keeps after a hit falls as 1/(RC * C),
   so VREF's capacitor went from 2 to 6 pF and VBNF's filter to half the
   resistance with twice the capacitance. doc/attempts/burst_toa_shift.rst
   gives the figures.

Burst bench stopped at ss_hot
   With the 6 fC hit starting at an arbitrary time after the 1 pC hit,
   ngspice stopped with "Timestep too small" at ss_hot. The hit now starts
   on the 10 ps grid of the record.

Bias current counted over part of the cell
   The startup bench summed the supply current of eight of the bias cell's
   devices on VDDA and left out the clamp and pull-up references and the
   new start-up pull-up. Every device whose source is on VDDA is summed
   now.

Baseline spread over its row with an lvt multiplier
   The lvt multiplier at Mn1's length and density has half the gate area of
   the regular one, and the baseline spread rose from 3.9 to 7.2 mV.
   doc/attempts/baseline_spread.rst gives the attempts; the entry on the
   pull-up's bias below closes the row.

Loop bench over its supply row at ff, 1.62 V, 60 C
   The 150 uA pull-up put the loop bench at 1.549 mA at that crossing,
   against 1.5 mA. The comparator tail, which only steers two mirrors,
   went from 12 to 6 VBD units. doc/attempts/supply_current_crossing.rst
   gives the figures.

Start-up waited for the clamp gate at ff, 1.62 V, 60 C
   With its gate 0.15 V above Mn1's rest VGS, the input clamp leaked about
   1 uA into IN at rest there, so FOL settled only with VCLAMPF, 2.44 us
   after a 10 ns ramp. The offset is now 0.1 V.
   doc/attempts/startup_crossing.rst gives the figures.

Baseline spread from the pull-up's bias
   The pull-up's 150 uA was copied from NG by one 0.375 um2 lvt unit, and
   its offset reached Mn1's VGS. XN11 now copies the VBN diode with a
   2 um2 regular unit, and the spread read 4.1 mV against 7.2 mV, with the
   other changes of the same day in the circuit.
   doc/attempts/baseline_spread.rst attempt 6 gives the figures.

Hysteresis code 0 read negative
   At hysteresis code 0 a slow threshold scan can make OUT toggle again
   within 10 ns of its first flip. The pulse bench took the first rise of
   OUT as the switching point on the way down, and at ff with high passives
   that was the spurious rise 7 ns after the fall on the way up, so the
   ramp's own slope read as -0.012 mV of hysteresis. The post now takes
   the first flip on each side of VREF's peak from ``scan.raw`` and prints
   the number of OUT edges on each side. On the same circuit it reads
   +0.075 mV with three edges on the way up (``signoff sim
   crossings/crossings.toml pulse --corner ff_high_passives --at hys=0``
   on a copy of the landed circuits, 2026-12-23).

Noise shares read zero on the extracted core
   Extraction renumbers the core's devices, so no device of the extracted
   core matched Mn1's group, and its share read 0% while the bias group
   took 98.9%. The noise bench now holds a second copy of the front end
   built from the schematic leaf cells and the bias-line filters, which
   moved into a cell of their own, and takes the shares from that copy. A
   group that matches no device fails the bench.


Model
-----

Discriminator walk understated by a ramp stimulus
   The delay table was first taken with straight ramps into the
   discriminator, whose delay then moved 5.5 ps/mV with the threshold
   against 10.8 ps/mV for the real FOL pulse. The stimulus is now the
   50 fC pulse scaled in height and time.

Walk of the wrong sign from one delay table
   A single table read at thresholds 1 mV apart gave -7.8 ps/mV where the
   two VTH runs on transistors give about +13 ps/mV. The bench now takes a
   table at each threshold step.

Clamp reference fault not caught
   The planted slip that returns the clamp gate's resistor to VSS leaves
   the input clamp off for large hits, yet the model's time-walk residual
   reads 8.18 ps at tt and 9.00 ps at ss_cold on that copy, under its
   10 ps limit, because the pull-up and the slew booster keep TOA
   following TOT. The patch is kept as a listed miss in
   ``signoff/pending``, and the model's fault is a slip in the pull-up's
   bias replica instead (11.74 ps at ss_cold).

Threshold DAC
-------------

Operating points that took a minute
   With the 2046 switches of the tree in the front end, a cold operating
   point took 1,900 to 6,600 iterations. The dac bench is one transient that
   stops, sets the next code and resumes, as the chip's scan would, and the
   code voltages are read on the DAC and the filter alone.

Threshold search started too low at ss_hot
   The search took the step from the last two codes of the scan, which
   still carried settling error. It takes the step from the first two codes
   and runs eight steps.

Threshold scan too small behind the filter
   With 200 kohm and 6 pF on VREF, the scan's 6 mV triangle reached only
   about 4 mV at VREF, and at ff with high passives OUT never switched at
   hysteresis code 3, so the measure failed (``signoff sim
   crossings/crossings.toml pulse --corner ff_high_passives`` on a scratch
   copy, 2026-12-23). The scan ramps 8 mV with a 1 us hold at the top, and
   the bisection before it runs to about 1 uV.

CI time
-------

Operating points spent a third of their time on a Newton start that fails
   Every operating point of the front end with the extracted core starts
   with plain Newton iterations that never converge, then falls back to
   gmin stepping, and each point took 1.2 to 2.2 s. The pulse bench takes
   30 of them (the Rf codes, the bisection and the two transients). With
   ``.option noopiter`` the pulse and burst benches go straight to the
   same gmin stepping, and four operating points at tt, ib 3 read the same
   nodes to seven digits in 5.4 s against 8.2 s (scratch deck, 2026-12-23).
   Source stepping (``gminsteps=0``) was five times faster still, but it
   failed on the pulse bench's last operating point at tt, ib 3, and ngspice
   then went on from a transient operating point without an error, which
   moved TOT at 6 fC by 23 ps. It is not used.

Pulse hits on a 5 ps step
   The pulse bench's 60 ns hit transient held a 5 ps maximum step
   throughout, because ngspice's truncation control never took the step
   below it. At 10 ps TOA and TOT move by at most 0.16 ps (isolated reruns
   of the tt and ss_cold decks, 2026-12-23), while 20 ps moved them by up to
   0.9 ps and 50 ps by up to 4 ps. A larger step with ``trtol=1`` did no
   better (1 to 11 ps at 50 to 200 ps), because the truncation control
   still let the edges through on long steps.

Hysteresis code 1 simulated twice
   The row on hysteresis code 1 asked for ``hys = 1``, the default, so every
   corner ran the pulse bench twice with the same settings. The row now
   reads the default runs.

Start-up window longer than any limit needs
   The startup bench watched FOL and VREF for 30 us after each ramp. Every
   settling limit is 20 us at most, and a node still outside at the end of
   the window reads the whole window, so 22 us judges every row the same.
   At tt and ss_cold every settling figure is unchanged to five digits,
   and the bench takes a quarter less time (``signoff sim`` of the startup
   bench, 2026-12-23).

Pulse bench before and after
   The table gives the pulse bench's figures at the default settings before
   and after these changes. Before is the run named in the model bench's
   table below on commit 428b080, and after is ``signoff sim
   signoff/frontend.toml pulse --corner tt,ss_cold --samples 0 -j 2`` and
   the same at ss_hot and ff_cold, on the changed decks, 2026-12-23, with
   the extracted core. One run at tt took 89.4 s of CPU time before and
   52.7 s after (``/usr/bin/time`` on the two decks, one after the other).

   ===================== ===================== ===================== ===================== =====================
   Figure                tt                    ss_cold               ss_hot                ff_cold
   ===================== ===================== ===================== ===================== =====================
   toa_6fc_ns            2.37929 / 2.37929     2.78639 / 2.78679     2.77397 / 2.77366     2.04012 / 2.04027
   tot_6fc_ns            3.05564 / 3.05553     3.44137 / 3.44001     3.53036 / 3.53137     2.49537 / 2.49481
   toa_15fc_ns           1.84393 / 1.84399     2.15092 / 2.15104     2.13475 / 2.13472     1.5725 / 1.57264
   tot_15fc_ns           4.844 / 4.84388       5.43943 / 5.43853     5.63802 / 5.6385      4.05502 / 4.05454
   gain_mv_per_fc        1.67025 / 1.67024     1.6519 / 1.65189      1.64742 / 1.6474      1.59757 / 1.59756
   ===================== ===================== ===================== ===================== =====================

   The gain moves by at most 0.01%. TOT at 6 fC moves by 1.36 ps at
   ss_cold and 1.01 ps at ss_hot, more than the 1 ps held for these
   figures, and the other edges by at most 0.6 ps. The step is not the
   cause: the ss_cold deck rerun with its old 5 ps step gave 3.44017 ns.
   The operating points now take another path to the same solution, and
   ngspice stops iterating within its relative tolerance of 1e-3, so the
   threshold and the state from which the hits start differ in the
   microvolts (the scan's lower switching level by 2.8 uV at ss_cold). At
   6 fC FOL's trailing edge is slow, so TOT there is the figure that shows
   it. No run here shows either solution to be the closer one. The accuracy of these
   figures is that of the operating point, about a picosecond at 6 fC.

Model bench run time
--------------------

The model bench used to run its 20 ladder hits one after another in one
ngspice process, each a transient at a 10 ps step that ended 50 to 130 ns
after the hit, and it took 12 min 19 s of wall time and 740.7 s of CPU time
at ss_cold. Two planted faults rerun it at all four corners, so it set the
length of CI twice. The bench now scans the threshold beside the noise
deck, then shares the hits and the two 15 fC runs at VTH ±1 mV over three
ngspice processes of one thread each, balanced by their expected number of
time points, and the 120 discriminator delay runs over three processes,
balanced by their length. At ss_cold it now takes 2 min 44 s to 3 min 9 s
of wall time and 413 to 473 s of CPU time, depending on the machine's load
(``doc/attempts/model_bench_time.rst``). The count of processes is fixed in
``gougetiming/ladder.py``, and every group takes the threshold exactly as
the scan printed it. Split two ways instead of three, the bench wrote the
same vectors into every hit's raw file, to the last bit, and printed the
same figures (tt, scratch run of the working copy, 2026-12-23).

Each hit starts 2 ns into its record, since the record before it is the
operating point, and stops as OUT rises and as it falls. It then runs on
for 15 ns, which covers FOL's rebound after the fall (its peak comes 6 to
10 ns after OUT falls, at least 4.3 mV under the threshold, in the sign-off
run of commit 428b080). A hit that has not fired and fallen by 102 ns ends
there and fails, and so does a record that ends before its stops allow.
Every hit keeps the 10 ps step, because larger or adaptive steps moved the
edges by 0.9 ps or more (``doc/attempts/model_bench_time.rst``).

The bench also prints ``tot_rises_ok``, 1 when TOT rises from each ladder
charge to the next, and ``tot_step_min_ns``, the smallest of those steps.
TOT falls from 331 to 531 fC at tt (by 0.077 ns) and at ss_hot (by
0.284 ns), so the figure reads 0 at both.

The table gives each figure before and after at the four corners. Before
is ``signoff sim signoff/frontend.toml pulse model --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 8`` on a clean clone of commit
428b080, and after is ``signoff sim signoff/frontend.toml model --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1`` on commit d71cf82, both on
2026-12-23 and on the extracted core. TOA and TOT at 15 fC are the model's.

============================== ===================== ===================== ===================== =====================
Figure                         tt                    ss_cold               ss_hot                ff_cold
============================== ===================== ===================== ===================== =====================
time_walk_residual_ps          6.29756 / 6.29749     8.6078 / 8.6078       8.3358 / 8.33582      4.83734 / 4.83735
transistor_residual_ps         6.33436 / 6.33436     8.96724 / 8.96724     8.99793 / 8.99793     4.73254 / 4.73254
agreement_pct                  0.185615 / 0.185643   0.0877669 / 0.0879064 0.0543435 / 0.0551698 0.168886 / 0.168888
toa_6fc_ns                     2.37929 / 2.37929     2.78661 / 2.78661     2.77366 / 2.77366     2.04013 / 2.04013
tot_6fc_ns                     3.05553 / 3.05553     3.4406 / 3.4406       3.53137 / 3.53137     2.49524 / 2.49524
toa_15fc_ns                    1.84269 / 1.84269     2.14927 / 2.14927     2.13221 / 2.13221     1.57213 / 1.57213
tot_15fc_ns                    4.84722 / 4.84722     5.44198 / 5.44198     5.64188 / 5.64188     4.07271 / 4.07271
firings of every hit           1 / 1                 1 / 1                 1 / 1                 1 / 1
tot_rises_ok                   (none) / 0            (none) / 1            (none) / 0            (none) / 1
tot_step_min_ns                (none) / -0.0766      (none) / 0.0642       (none) / -0.284       (none) / 0.0520
============================== ===================== ===================== ===================== =====================

No figure moved by more than its tolerance. Every ladder figure is the
same to the printed digit. The model's figures move in their fifth or sixth
digit, because the delay runs' stimulus is timed from the hit, which now
lies at 2 ns, and its times differ from before by under 0.4 fs. That moved
the delay table by at most 0.05 ps in the leading delay, and by up to
1.35 ps in the trailing delay of the cells with the largest overdrive
(about 1 V) and the slowest fall (about 2 mV/ns), where 1 ps is 2 uV at
the input.

Stop at a set time passed over
   A hit's tail first ended at ``stop when time = X``, set while the run
   was paused. For the 60 pC hit at tt it never stopped, and the hit ran on
   to its bound. The tail now ends at ``stop when time > X``.

Stops that stay set
   A stop on OUT stays set once met, so after ``resume`` the next step
   stopped at once. Each stop is deleted once met. ``delete all`` drops the
   ``save`` lines too, so they are given again.

Non-convergence reported at the first stop
   ngspice reports the first stop of each hit as "Too many iterations
   without convergence", the message that the operating point's failed
   dynamic gmin stepping left behind. A toy deck whose operating point
   needs no gmin stepping reports "pause requested" there, and the records
   match those of uninterrupted runs. The hit decks' trouble pattern leaves
   that message and the interruptions out, and a record that ends before
   its stops allow fails instead.

Firing count of a record that starts high
   A record in which OUT is high from the start and never rises, which a
   hit that stops at OUT's edges can write, made the firing count fail
   with an index error. It now counts one firing with no edges.
