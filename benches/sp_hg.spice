sp_hg: S-parameters in high gain, 1 to 60 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/lna.spice

vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
iiref 0 iref 100u
ven en0 0 {vddl}
ren en0 en 1k
vlg lg0 0 0
rlg lg0 lowgain 1k
xdut rfin rfout vcc vddl iref en lowgain 0 lna
cload rfout 0 30f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 591 1e9 60e9
write sp_hg.raw
.endc
.end
