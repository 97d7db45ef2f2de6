* supplies, reference and logic drive of the IP at its pins
* lowgain_on selects the mode (0 or 1)

.param iref = 100u

* VCC through its lead; benches that judge stability set supply_l, and a lead of zero stands
* as 1e-16 H because ngspice needs a value for an inductor
.param supply_l = 0
vvcc supply 0 {vdd}
lsupply supply vcc {max(supply_l, 1e-16)}
vvddl vddl 0 {vddl}
iiref 0 iref {iref}

* logic inputs at VDDL level through 1 kohm
ven en_drive 0 {vddl}
ren en_drive en 1k
vlowgain lowgain_drive 0 {lowgain_on*vddl}
rlowgain lowgain_drive lowgain 1k
