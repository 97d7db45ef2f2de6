* supplies, reference and logic drive of the IP at its pins
* lowgain_on selects the mode (0 or 1)

.param iref = 100u

vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
iiref 0 iref {iref}

* logic inputs at VDDL level through 1 kohm
ven en_drive 0 {vddl}
ren en_drive en 1k
vlowgain lowgain_drive 0 {lowgain_on*vddl}
rlowgain lowgain_drive lowgain 1k
