* drawn core of LNA24: the active parts of the five blocks
* The ports from vb1 to vm exist only so that the dc benches can probe those nets by one
* name in the schematic and in the extracted, flat core. vss is the core's ground and
* substrate. ret_b1 and ret_e1 return CB1 and CE1 in Q1's input loop, ret_x returns Q2's
* base-emitter loop and ret_vcc the supply bypass; each joins vss only outside the core. The
* supply enters at vccin through the feed resistor, and vcc is the bypassed bus where Lc returns.

.include input_stage.spice
.include gain_step.spice
.include stage2.spice
.include output_match.spice
.include bias.spice

.subckt lna_core b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc vss vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm vccin ret_b1 ret_e1 ret_x ret_vcc

xinput c1 b1 e1 e1l b1c vb1 vss ret_b1 ret_e1 input_stage
xstep b1 lowgain vss gain_step
xstage2 c2 b2 e2 x b2c vb2 vcc vss ret_x stage2
xoutput c2 rfout vcc vccin vss ret_vcc output_match
xbias vcc vss vddl iref en vb1 vb2 x cr er ca rb cb vd vm bias

.ends lna_core
