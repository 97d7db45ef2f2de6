dc_vcc_ramp: supply ramp with VDDL, EN and IREF already present

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.option klu
.include ../design/lna.spice

.param iref_ua = 100
.param vcc_ramp = 100n

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* VCC starts 300 ns after the rest, with no supply lead
vvcc vcc 0 pwl(0 0 300n 0 {300n + vcc_ramp} {vdd})
vvddl vddl 0 {vddl}

* host reference: a 1:1 hv pmos mirror on a 2.6 V rail of its own, so the pin's current
* has a real compliance instead of being forced. At l = 2 um and 20 um it holds 100 uA
* within 1 % up to 1.9 V at the pin (tt), above the 1.6 to 1.9 V at which the IREF node sits.
vrail rail 0 2.6
iset mirror 0 {iref_ua*1u}
xmpset mirror mirror rail rail sg13_hv_pmos w=20u l=2u ng=2
xmpout iref mirror rail rail sg13_hv_pmos w=20u l=2u ng=2

* EN high and LOWGAIN low from the start, at VDDL level through 1 kohm
ren vddl en 1k
rlg lowgain 0 1k

* ports
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 30f

.control
save v(vcc) v(iref) v(xdut.x)
save v(xdut.xcore.c1d) v(xdut.xcore.e1d) v(xdut.xcore.c2d) v(xdut.xcore.e2d)
save v(xdut.cr) v(xdut.er)
save v(xdut.ca) v(xdut.rb)
save v(xdut.cb) v(xdut.vb1)
save v(xdut.vb2) v(xdut.vd) v(xdut.vm)
save @r.xdut.xinput.xle.rdc[i]

* The helper rail snaps on within a nanosecond near the top of the ramp, and steps of 1 ns
* stopped the run there on a time step too small at the hot corners.
tran 0.5n 1.2u 0 0.5n
write dc_vcc_ramp.raw
.endc
.end
