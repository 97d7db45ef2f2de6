* drawn core of LNA24: the active parts of the five blocks

.include input_stage.spice
.include gain_step.spice
.include stage2.spice
.include output_match.spice
.include bias.spice

.subckt lna_core b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain

xinput c1 b1 e1 e1l b1c vb1 gnd input_stage
xstep b1 lowgain gnd gain_step
xstage2 c2 b2 e2 x b2c vb2 vcc gnd stage2
xoutput c2 rfout vcc gnd output_match
xbias vcc gnd vddl iref en vb1 vb2 x bias

* wire loads of the bias lines and of the nets to the pins
xwvb1 vb1 gnd cparasitic c=5f
xwvb2 vb2 gnd cparasitic c=5f
xwrfout rfout gnd cparasitic c=5f
xwiref iref gnd cparasitic c=5f
xwen en gnd cparasitic c=5f
xwlowgain lowgain gnd cparasitic c=5f
xwvddl vddl gnd cparasitic c=5f

.ends lna_core
