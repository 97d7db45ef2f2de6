* LNA24 top: drawn core with the lumped coils

.include coils.spice
.include lna_core.spice

* coil values come from a tuning on the extracted core at tt, ss_hot and ff_cold in both modes:
* gain, S11 and noise figure in the band, and mu from 1 to 60 GHz

* input network: base transformer T1 and the emitter coil of Q1
.subckt input_network rfin b1 b1c e1 e1l gnd

* T1, primary to ground
xt1 rfin gnd b1 b1c xfmr lp=160p lsec=261p

* emitter coil, sets the real part of the input with Q1's fT
xle e1s e1ls coil l=20p

* straps inside the core from its pins to Q1's emitter and to CE1 and RE1; a capacitance-only
* extraction leaves them out. Each is 10 to 25 um of TopMetal2 10 to 30 um wide, taken as
* 15 pH with the feed of the pin.
lstrape1 e1 e1s 15p
lstrape1l e1ls e1l 15p

* wire loads between core and coils
xwb1 b1 gnd cparasitic c=15f
xwb1c b1c gnd cparasitic c=15f
xwe1 e1 gnd cparasitic c=15f
xwe1l e1l gnd cparasitic c=15f
.ends input_network

* interstage: the DTC T2, primary from X to the first collector, secondaries to Q2's emitter
* and base in anti-phase
.subckt interstage x c1 e2 b2 b2c gnd
xt2 xs c1 xs e2 b2 b2c xfmr3 lp=206p lsec=177p lter=160p

* strap from the X pin to the two CX plates, taken as for the emitter straps
lstrapx x xs 15p

* wire loads between core and coils
xwc1 c1 gnd cparasitic c=15f
xwx x gnd cparasitic c=15f
xwe2 e2 gnd cparasitic c=15f
xwb2 b2 gnd cparasitic c=15f
xwb2c b2c gnd cparasitic c=15f
.ends interstage

* output network: collector coil, resonates the collector with the mixer input
.subckt output_network c2 rfout vcc gnd
xlc c2 vcc coil l=274p
xwc2 c2 gnd cparasitic c=15f
xwrfout rfout gnd cparasitic c=5f
.ends output_network

.subckt lna rfin rfout vcc vddl iref en lowgain gnd

xcore b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm lna_core

xinput rfin b1 b1c e1 e1l gnd input_network
xinter x c1 e2 b2 b2c gnd interstage
xoutput c2 rfout vcc gnd output_network

* wire loads of the nets from the core to the IP's pins
xwiref iref gnd cparasitic c=5f
xwen en gnd cparasitic c=5f
xwlowgain lowgain gnd cparasitic c=5f
xwvddl vddl gnd cparasitic c=5f

.ends lna
