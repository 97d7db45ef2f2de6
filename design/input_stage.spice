* input stage: degenerated common emitter, first device of the stack

.subckt input_stage c1 b1 e1 e1l b1c vb1 gnd

* 12 emitters at 4.5 mA, near the noise optimum at 24 GHz; two halves mismatch apart
xq1a c1 b1 e1 gnd npn13G2 Nx=6
xq1b c1 b1 e1 gnd npn13G2 Nx=6

* emitter ballast, 38 ohm sets the mirror ratio with the reference's emitter rppd
xre1 e1l gnd gnd rppd w=10u l=1.2u b=0

* RF bypass of the ballast, 2.7 pF is 2.4 ohm at 24 GHz
xce1 e1l gnd cap_cmim w=42u l=42u

* cold end of the base winding, 2.7 pF to ground is 2.4 ohm at 24 GHz
xcb1 b1c gnd cap_cmim w=42u l=42u

* base feed, 1 kohm drops 18 mV of base current; matched by the reference's base rppd
xrb1 vb1 b1c gnd rppd w=0.5u l=1.85u b=0

* wire loads of the short core nets
xwe1l e1l gnd cparasitic c=5f
xwb1c b1c gnd cparasitic c=5f

.ends input_stage
