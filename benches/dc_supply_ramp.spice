dc_supply_ramp: VCC and VDDL ramp together, EN from a buffer on VDDL

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.option klu
.include ../design/lna.spice

.param iref_ua = 100
.param supply_ramp = 100n

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* both supplies from 0 V at the same instant and over the same time, with no supply lead
vvcc vcc 0 pwl(0 0 {supply_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {supply_ramp} {vddl})

* host reference drawn from VCC, 95 % of its current at 0.15 V of headroom
biref vcc iref i = {iref_ua*1u}*(1 - exp(-max(v(vcc, iref), 0)/50m))

* host logic on VDDL: EN's buffer input tied high, LOWGAIN's low
xbufen en vddl vddl 0 sg13g2_buf_1
xbuflg lowgain 0 vddl 0 sg13g2_buf_1

* ports
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 30f

.control
save v(vcc) v(vddl) v(en) v(iref) v(xdut.x)
save v(xdut.xcore.c1d) v(xdut.xcore.e1d) v(xdut.xcore.c2d) v(xdut.xcore.e2d)
save v(xdut.cr) v(xdut.er)
save v(xdut.ca) v(xdut.rb)
save v(xdut.cb) v(xdut.vb1)
save v(xdut.vb2) v(xdut.vd) v(xdut.vm)
save @r.xdut.xinput.xle.rdc[i]

* The mirror starts within a few ns, and steps of 2 ns stopped the run there at ss_hot on a
* time step too small.
tran 0.5n 1u 0 0.5n
write dc_supply_ramp.raw
.endc
.end
