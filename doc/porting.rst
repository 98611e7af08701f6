Porting from 1.2 V, 65 nm
=========================

The front end keeps the architecture of the ETROC0 analog front end
(*The Analog Front-end for the LGAD Based Precision Timing Application in
CMS ETL*, Section III): an NMOS-input cascode TIA with four Rf settings
between 4.4 and 20 kohm, a boost current I2 in four settings, a level-shifting
follower, and a three-stage discriminator with hysteresis whose TOT corrects
the time walk. Three things changed on the way to SKY130 at 1.8 V, and each
is described below with this design's own figures. Unless a figure says
otherwise, it is printed by the dc bench (schematic cells, default settings)
in ``signoff run signoff/frontend.toml`` of 2026-12-23, the run that
simulates the drawn core as extracted.

Headroom
--------

SKY130's thresholds are higher than those of a 65 nm process, and the supply
can fall to 1.62 V. Mn1 is therefore an nfet_01v8_lvt at L = 0.25 um, where
the lvt threshold is near its lowest. Its threshold is 0.573 V at tt and
0.643 V at ss_cold.

IN and OUT rest at Mn1's VGS, 0.684 V at tt and 0.716 V at ss_cold (0.755 V
with ib 3). The PMOS cascode load then has about 0.9 V between OUT and VDDA
at ss_cold, shared by a source and a cascode. The NMOS cascode holds Mn1's
drain between 0.187 and 0.286 V over the corners, at ib 0 and 3.

ETROC0 used a PMOS source follower. Here the discriminator's input pair is
PMOS, and a PMOS pair with its |VGS| near 1 V can take an input only a few
hundred millivolts above ground at 1.62 V. The follower is therefore an
nfet_01v8_lvt with its body on its source, which shifts OUT down to a FOL
baseline of 0.167 V (ss_cold) to 0.307 V (ff_cold), as the pulse bench's
threshold scan finds it. Its sink keeps that VDS, and the pair's tail keeps at least 225 mV above its VDSAT (ss_cold, ib 3).
Because Mn1's VGS, and with it FOL, rises with its current, the I2 steps
above the default were made smaller and the follower sink follows the IB
code.

The Rf switches sit at IN, about 0.75 V above ground, and a switch with its
body on the substrate would lose most of its overdrive to body effect. They
are lvt devices in an isolated p-well tied to IN. With the lvt Mn1 their
overdrive is at least 0.326 V at ss_cold with ib 0 and 0.287 V with ib 3,
against the 0.25 V that the design asks for. The lvt Mn1 also took the FOL
baseline down, and the follower is twice as wide to keep it above the
sink's 0.15 V. doc/attempts/switch_overdrive.rst has the figures.

gm/ID
-----

Mn1 is 60 um wide at L = 0.25 um and carries 0.513 mA at tt, so it runs in
moderate inversion: gm/ID is 13.4 at tt and 16.4 at ss_cold, and gm1 is
6.88 mS at tt. Its current is I1 and I2, which come from a beta multiplier
whose unit device has Mn1's length and current density and whose resistor is
the same res_high_po as Rf, and about 150 uA of the large-hit pull-up. gm1
then follows that resistor, so the loop gain gm1 Rf is close to a ratio of
two resistors: it stays between 38.9 and 41.4 over the four corners while
gm1 alone moves from 6.19 to 7.87 mS. The phase margin at 4.4 kohm stays
between 71.6 and 74.9 degrees (loop bench of the same run).

Input capacitance
-----------------

The sensor's 3.4 pF dominates the input. The first cut's Mn1, 80 um by
0.35 um, had 143 to 151 fF of gate capacitance over the corners (scratch
operating points, not printed by any bench), about 4% of the sensor, and
the present one has about half its gate area, so a wider Mn1 would cost
little noise. The limit on its width is its VGS, which sets the headroom
above. The injection capacitor adds 100 fF, the switches' gates and the
large-hit clamp are counted in the netlist. The extraction of the drawn
core puts 183 fF on IN, 125 fF of it to VDDA, mostly the clamp's
source and drain columns and the junction of the switches' p-well (figures
read from the extracted netlist of the same day).
