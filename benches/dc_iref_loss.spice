dc_iref_loss: reference current lost for 300 ns while enabled

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/lna.spice

.param iref_ua = 100

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* supplies
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vddl})

* reference current lost from 3 us to 3.3 us
* the loss stays abrupt, and the return takes 200 ns as in the dc bench
iiref 0 iref pwl(0 {iref_ua*1u} 3u {iref_ua*1u} 3.01u 0 3.3u 0 3.5u {iref_ua*1u})

* EN: high at 1 us, low at 5 us
ven en0 0 pwl(0 0 1u 0 1.00005u {vddl} 5u {vddl} 5.00005u 0)
ren en0 en 1k
rlg lowgain 0 1k

* ports
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 30f

.control
save v(vcc) v(vddl) v(iref) i(vvcc) i(vvddl) @iiref[current]
save v(xdut.xcore.c1d) v(xdut.xcore.e1d) v(xdut.xcore.c2d) v(xdut.xcore.e2d) v(xdut.x)
save v(xdut.cr) v(xdut.er)
save v(xdut.ca) v(xdut.rb)
save v(xdut.cb) v(xdut.vb1)
save v(xdut.vb2) v(xdut.vd) v(xdut.vm)
tran 2n 6u 0 10n
write dc_iref_loss.raw
.endc
.end
