* input stage: degenerated common emitter, first device of the stack

.subckt input_stage c1 b1 e1 e1l b1c vb1 vss ret_b1 ret_e1

* 12 emitters at 4.5 mA, near the noise optimum at 24 GHz; two halves mismatch apart
xq1a c1 b1 e1 vss npn13G2 Nx=6
xq1b c1 b1 e1 vss npn13G2 Nx=6

* emitter ballast, 38 ohm sets the mirror ratio with the reference's emitter rppd
xre1 e1l vss vss rppd w=10u l=1.2u b=0

* RF bypass of the ballast, 2 x 1.35 pF; each 30 um plate with a 20 um feed carries
* about 14 pH and resonates near 37 GHz, where one 42 um plate would sit below the band
xce1a e1l ret_e1 vss cap_rfcmim w=30u l=30u wfeed=20u
xce1b e1l ret_e1 vss cap_rfcmim w=30u l=30u wfeed=20u

* cold end of the base winding, split like CE1. CB1 and CE1 sit 120 um apart, so each returns on
* a net of its own (ret_b1, ret_e1) and Q1's input loop closes through both straps outside the core
xcb1a b1c ret_b1 vss cap_rfcmim w=30u l=30u wfeed=20u
xcb1b b1c ret_b1 vss cap_rfcmim w=30u l=30u wfeed=20u

* base feed, 1 kohm drops 18 mV of base current; matched by the reference's base rppd
xrb1 vb1 b1c vss rppd w=0.5u l=1.85u b=0

.ends input_stage
