* drawn core of LNA24: the active parts of the five blocks
* The ports from vb1 on exist only so that the dc benches can probe those nets by one
* name in the schematic and in the extracted, flat core.

.include input_stage.spice
.include gain_step.spice
.include stage2.spice
.include output_match.spice
.include bias.spice

.subckt lna_core b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm

xinput c1 b1 e1 e1l b1c vb1 gnd input_stage
xstep b1 lowgain gnd gain_step
xstage2 c2 b2 e2 x b2c vb2 vcc gnd stage2
xoutput c2 rfout vcc gnd output_match
xbias vcc gnd vddl iref en vb1 vb2 x cr er ca rb cb vd vm bias

.ends lna_core
