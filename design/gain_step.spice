* gain step: switched rppd shunt at the first base

.subckt gain_step b1 lowgain vss

* coupling, 0.6 pF is 11 ohm at 24 GHz
xcgs b1 ns vss cap_rfcmim w=20u l=20u wfeed=10u

* shunt, about 7 ohm; with the switch about 22 ohm at the base gives an 11 dB step at tt
xrgs ns nsw vss rppd w=36u l=1u b=0

* switch, 15 ohm on at VDDL 1.2 V (13 to 17 ohm over VDDL) and about 34 fF off (the 32 um
* switch's 25 fF scaled by width). Its gate is driven at VDDL, which moves the low gain by
* 0.8 to 1.2 dB over VDDL's range (0.9 to 1.4 dB at 32 um). 48 um would cost another 0.1 dB
* of high gain at ss_hot.
xmsw nsw ng vss vss sg13_lv_nmos w=44u l=0.13u ng=16

* 10 kohm holds the switch node at ground while the switch is off, far above the shunt
xrpd nsw vss vss rppd w=0.5u l=20u b=0

* 5 kohm gate resistor, far above the gate's reactance, keeps the gate floating at RF
xrg lowgain ng vss rppd w=0.5u l=10u b=0

.ends gain_step
