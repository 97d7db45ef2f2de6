* output match: DC block into the mixer load, supply bypass at the collector coil

.subckt output_match c2 rfout vcc gnd

* DC block, 1.2 pF, near a short at 24 GHz; Lc alone tunes the collector with the mixer input
xcdc c2 rfout cap_cmim w=28u l=28u

* supply bypass at the cold end of Lc, 5.4 pF is 1.2 ohm at 24 GHz
xcvcc vcc gnd cap_cmim w=60u l=60u

.ends output_match
