* output match: DC block into the mixer load, supply bypass at the collector coil

.subckt output_match c2 rfout vcc vccin vss ret_vcc

* DC block, 1.2 pF, near a short at 24 GHz; Lc alone tunes the collector with the mixer input
* the bottom plate faces the load, so its substrate share sits on the low-impedance side
xcdc c2 rfout vss cap_rfcmim w=28u l=28u wfeed=20u

* supply bypass at the cold end of Lc, four 30 um plates (5.4 pF), returned on ret_vcc
xcvcca vcc ret_vcc vss cap_rfcmim w=30u l=30u wfeed=20u
xcvccb vcc ret_vcc vss cap_rfcmim w=30u l=30u wfeed=20u
xcvccc vcc ret_vcc vss cap_rfcmim w=30u l=30u wfeed=20u
xcvccd vcc ret_vcc vss cap_rfcmim w=30u l=30u wfeed=20u

* supply feed, about 10 ohm: damps the supply lead's resonance with the bypass for any lead
* from 0.1 to 1 nH, at a cost of about 50 mV of headroom at 5 mA
xrfeed vccin vcc vss rppd w=40u l=1.2u b=0

.ends output_match
