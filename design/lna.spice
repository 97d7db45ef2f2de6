* LNA24 top: drawn core with the lumped coils

.include coils.spice
.include straps.spice
.include leads.spice
.include lna_core.spice

* scales of every strap's and every lead's inductance, and the integrator's ground
* connection between the core's vss pins and the IP's ground; the integration bench moves them
.param strap_l = 1
.param lead_l = 1
.param ground_l = 0

* coil values come from a tuning on the extracted core with its drawn straps, return straps
* and the leads of leads.spice, at tt, ss_hot and ff_cold in both modes: gain, S11 and noise
* figure in the band, the low-gain window, mu from 1 to 60 GHz, and the cases of
* sp_integration. That tuning had a 32 um gain-step switch, and the values were kept when it
* became 44 um. The figures beside each coil are each winding's sensitivity at tt: sp_hg and
* noise_hg on the extracted core with that one winding scaled by 0.9 and 1.1, in copies of
* the project run by signoff sim signoff/lna.toml sp_hg noise_hg --corner tt. Nominal is
* 17.26 dB, NF 3.47 dB and a worst S11 in the band of -24.6 dB, with the S11 minimum at
* 24.05 GHz.

* input network: base transformer T1 and the emitter coil of Q1
.subckt input_network rfin b1 b1c e1 e1l gnd

* T1, primary to ground. The secondary resonates Q1's input at the band: at 0.9 and 1.1 times
* it the S11 minimum moves to 24.98 and 23.2 GHz, the worst S11 in the band rises to -12.9 and
* -13.3 dB, and NF moves to 3.67 and 3.36 dB. The primary sets the step-down of the source:
* at 0.9 and 1.1 times it the worst S11 in the band is -19.4 and -22.6 dB and NF moves by
* +0.07 and -0.04 dB.
xt1 rfin gnd b1t b1ct xfmr lp=192p lsec=173.9p
xlb1 b1 b1t lead_b1
xlb1c b1c b1ct lead_b1c

* emitter coil, sets the real part of the input with Q1's fT together with the e1 and e1l
* straps (6 pH) and leads (31 pH); at 0.9 and 1.1 times it the gain moves by +0.41 and
* -0.40 dB, the worst S11 in the band stays below -19.1 dB and NF within 0.01 dB
xle e1t e1lt coil l=56p
xle1 e1 e1t lead_e1
xle1l e1l e1lt lead_e1l

* wire loads between core and coils
xwb1 b1 gnd cparasitic c=15f
xwb1c b1c gnd cparasitic c=15f
xwe1 e1 gnd cparasitic c=15f
xwe1l e1l gnd cparasitic c=15f
.ends input_network

* interstage: the DTC T2, primary from X to the first collector, secondaries to Q2's emitter
* and base in anti-phase
.subckt interstage x c1 e2 b2 b2c gnd
* The primary is Q1's load together with the c1 strap (86 pH) and its lead (17 pH) and sets
* the high gain: at 0.9 and 1.1 times it the gain moves by -0.42 and +0.34 dB. The windings
* put the corners where the rows leave them room (the clean-clone run of .ci/run): 15.26 dB
* at ss_hot against the 14 dB floor, which sp_integration's tolerance case takes to 14.23 dB,
* 18.77 dB at ff_cold, and 7.33 dB in low gain at ff_cold with VDDL at 1.08 V against 8 dB.
* The emitter secondary splits the drive of Q2 with its base winding: at 0.9 and 1.1 times it
* the gain moves by +0.27 and -0.25 dB, and the base winding moves it by -0.10 and +0.09 dB.
* The base winding is the largest because the b2c strap (71 pH) and the base stopper lie in
* series with its cold end.
xt2 xp c1t xe e2t b2t b2ct xfmr3 lp=149.6p lsec=84.7p lter=287p

* X feeds the primary and the emitter winding by one lead each, joined only at the pin, so
* that only the X strap is common to both stages
xlxp x xp lead_x_primary
xlxe x xe lead_x_emitter
xlc1 c1 c1t lead_c1
xle2 e2 e2t lead_e2
xlb2 b2 b2t lead_b2
xlb2c b2c b2ct lead_b2c

* wire loads between core and coils
xwc1 c1 gnd cparasitic c=15f
xwx x gnd cparasitic c=15f
xwe2 e2 gnd cparasitic c=15f
xwb2 b2 gnd cparasitic c=15f
xwb2c b2c gnd cparasitic c=15f
.ends interstage

* output network: collector coil, resonates the collector with the mixer input together with
* the c2 and vcc straps and leads; at 0.9 and 1.1 times it the gain moves by -0.07 and
* +0.03 dB and the S21 peak (23.28 GHz, 17.45 dB, set with the input match and the
* interstage) moves to 23.4 and 23.18 GHz
.subckt output_network c2 rfout vcc gnd
xlc c2t vcct coil l=154.7p
xlc2 c2 c2t lead_c2
xlvcc vcc vcct lead_vcc
xwc2 c2 gnd cparasitic c=15f
xwrfout rfout gnd cparasitic c=5f
.ends output_network

* the core with its straps: vcc is the IP's supply pin, which enters the core at vccin, and
* vccl the pin end of the bus strap, where Lc returns. Each bypass return and the core's
* ground vss reach their own pins through their straps, and the pins meet at vsspin, which
* joins the IP's ground through the integrator's connection (ground_l). Joining the returns
* at the pins keeps the output loop's return (ret_vcc) out of the vss strap.
.subckt core_pins b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm vccl

xcore b1d b1cd e1d e1ld c1d xd e2d b2d b2cd c2d rfoutd vccb vss vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm vcc ret_b1 ret_e1 ret_x ret_vcc lna_core

xsb1 b1d b1 strap_b1
xsb1c b1cd b1c strap_b1c
xse1 e1d e1 strap_e1
xse1l e1ld e1l strap_e1l
xsc1 c1d c1 strap_c1
xsx xd x strap_x
xse2 e2d e2 strap_e2
xsb2 b2d b2 strap_b2
xsb2c b2cd b2c strap_b2c
xsc2 c2d c2 strap_c2
xsrfout rfoutd rfout strap_rfout
xsvcc vccb vccl strap_vcc

xsretb1 ret_b1 vsspin strap_ret_b1
xsrete1 ret_e1 vsspin strap_ret_e1
xsretx ret_x vsspin strap_ret_x
xsretvcc ret_vcc vsspin strap_ret_vcc
xsvss vss vsspin strap_vss
lground vsspin gnd {max(ground_l, 1e-16)}

.ends core_pins

.subckt lna rfin rfout vcc vddl iref en lowgain gnd

xcore b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc gnd vddl iref en lowgain
+ vb1 vb2 cr er ca rb cb vd vm vccl core_pins

xinput rfin b1 b1c e1 e1l gnd input_network
xinter x c1 e2 b2 b2c gnd interstage
xoutput c2 rfout vccl gnd output_network

* wire loads of the nets from the core to the IP's pins
xwiref iref gnd cparasitic c=5f
xwen en gnd cparasitic c=5f
xwlowgain lowgain gnd cparasitic c=5f
xwvddl vddl gnd cparasitic c=5f

.ends lna
