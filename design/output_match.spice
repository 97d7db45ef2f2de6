* output match: DC block into the mixer load, supply bypass at the collector coil

.subckt output_match c2 rfout vcc gnd

* DC block, 1.2 pF, near a short at 24 GHz; Lc alone tunes the collector with the mixer input
* the bottom plate faces the load, so its substrate share sits on the low-impedance side
xcdc c2 rfout gnd cap_rfcmim w=28u l=28u wfeed=20u

* supply bypass at the cold end of Lc, four 30 um plates (5.4 pF)
xcvcca vcc gnd gnd cap_rfcmim w=30u l=30u wfeed=20u
xcvccb vcc gnd gnd cap_rfcmim w=30u l=30u wfeed=20u
xcvccc vcc gnd gnd cap_rfcmim w=30u l=30u wfeed=20u
xcvccd vcc gnd gnd cap_rfcmim w=30u l=30u wfeed=20u

.ends output_match
