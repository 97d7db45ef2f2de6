* common bench fixture: supplies, reference, logic drive and the mixer load
* lowgain_on selects the mode (0 or 1)

.include ../design/lna.spice
.include supplies.spice

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* mixer input
cmixer rfout 0 30f
