* gain step: switched rppd shunt at the first base

.subckt gain_step b1 lowgain gnd

* coupling to the shunt
xcgs b1 ns cap_cmim w=10u l=10u

* shunt sets the step
xrgs ns nsw gnd rppd w=2u l=1u b=0

* switch, on resistance well below the shunt
xmsw nsw ng gnd gnd sg13_lv_nmos w=20u l=0.13u ng=10

* holds the switch node at ground while the switch is off
xrpd nsw gnd gnd rppd w=0.5u l=20u b=0

* gate resistor keeps the gate floating at RF
xrg lowgain ng gnd rppd w=0.5u l=10u b=0

xwns ns gnd cparasitic c=5f
xwnsw nsw gnd cparasitic c=5f

.ends gain_step
