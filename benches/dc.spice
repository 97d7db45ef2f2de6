dc: supply ramp, enable and reference sequence, one transient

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
vvddl vddl 0 pwl(0 0 2u 0 2.1u {vddl})

* reference current: present during the ramp, removed at 3 us, back at 5 us
* edges of 200 ns: a 10 ns return stopped the run on a time step too small at steps of 3 or 4 ns
iiref 0 iref pwl(0 {iref_ua*1u} 3u {iref_ua*1u} 3.2u 0 5u 0 5.2u {iref_ua*1u})

* EN: high at 3.5 us, low at 7 us, high at 10 us (t_on edge), low at 15 us
ven en0 0 pwl(0 0 3.5u 0 3.50005u {vddl} 7u {vddl} 7.00005u 0
+ 10u 0 10.00005u {vddl} 15u {vddl} 15.00005u 0)
ren en0 en 1k

* LOWGAIN: high from 13 us to 14 us
vlg lg0 0 pwl(0 0 13u 0 13.00005u {vddl} 14u {vddl} 14.00005u 0)
rlg lg0 lowgain 1k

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
save @r.xdut.xinput.xle.rdc[i]
tran 2n 16u 0 10n
write dc.raw

* disabled supply current; a failed measure leaves the sentinel and stops the run
let idis = 1
meas tran idis avg i(vvcc) from=9.5u to=10u
if idis > 0.5
  echo "dc: disabled-current measure failed"
  quit 1
end
let idis_ua = -idis*1e6
echo "idis_ua = $&idis_ua"
.endc
.end
