* common bench fixture: supplies, reference, logic drive and the mixer load
* lowgain_on selects the mode (0 or 1)

.include ../design/lna.spice
.include supplies.spice

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* mixer input
cmixer rfout 0 30f

* Newton starts from the enabled bias point at tt, rounded. From zero it failed on the
* extracted core at some corners and under planted layout faults, and ngspice's transient
* fallback then stopped where the mirror starts. These nets keep their names in every
* netlist of the amplifier.
.nodeset v(iref)=1.7 v(xdut.vb1)=0.9 v(xdut.vb2)=2.1 v(xdut.x)=1.2
