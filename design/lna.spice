* LNA24 top: drawn core with the lumped coils

.include coils.spice
.include lna_core.spice

.subckt lna rfin rfout vcc vddl iref en lowgain gnd

xcore b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain lna_core

* coil values come from one tuning at tt of match, noise figure, gain and stability in both modes

* base transformer T1, primary to ground
xt1 rfin gnd b1 b1c xfmr lp=246p lsec=378p

* emitter coil, sets the real part of the input with Q1's fT
xle e1 e1l coil l=68p

* DTC T2: primary from X to the first collector, secondaries to Q2's emitter and base in anti-phase
xt2 x c1 x e2 b2 b2c xfmr3 lp=171p lsec=107p lter=95p

* collector coil, resonates the collector with the mixer input
xlc c2 vcc coil l=609p

* wire loads of the nets between core and coils
xwb1 b1 gnd cparasitic c=15f
xwb1c b1c gnd cparasitic c=15f
xwe1 e1 gnd cparasitic c=15f
xwe1l e1l gnd cparasitic c=15f
xwc1 c1 gnd cparasitic c=15f
xwx x gnd cparasitic c=15f
xwe2 e2 gnd cparasitic c=15f
xwb2 b2 gnd cparasitic c=15f
xwb2c b2c gnd cparasitic c=15f
xwc2 c2 gnd cparasitic c=15f

.ends lna
