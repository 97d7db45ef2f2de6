dc: supply ramp, enable and reference sequence, one transient

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* KLU solves the extracted core several times faster than ngspice's default solver, which
* the noise decks keep because .noise does not run with KLU
.option klu
.include ../design/lna.spice

.param iref_ua = 100

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* supplies
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 2u 0 2.1u {vddl})

* reference current: present during the ramp, removed at 3 us, back at 5 us
iiref 0 iref pwl(0 {iref_ua*1u} 3u {iref_ua*1u} 3.01u 0 5u 0 5.01u {iref_ua*1u})

* breakpoints every 2 ns for 200 ns after IREF returns and after the last EN rise, where the
* mirror starts and steps of 3 to 10 ns stopped the run on a time step too small; the rest of
* the run takes steps of up to 10 ns
vgrid grid 0 pwl(5.000u 0 5.002u 0 5.004u 0 5.006u 0 5.008u 0 5.010u 0 5.012u 0 5.014u 0
+ 5.016u 0 5.018u 0 5.020u 0 5.022u 0 5.024u 0 5.026u 0 5.028u 0 5.030u 0 5.032u 0 5.034u 0
+ 5.036u 0 5.038u 0 5.040u 0 5.042u 0 5.044u 0 5.046u 0 5.048u 0 5.050u 0 5.052u 0 5.054u 0
+ 5.056u 0 5.058u 0 5.060u 0 5.062u 0 5.064u 0 5.066u 0 5.068u 0 5.070u 0 5.072u 0 5.074u 0
+ 5.076u 0 5.078u 0 5.080u 0 5.082u 0 5.084u 0 5.086u 0 5.088u 0 5.090u 0 5.092u 0 5.094u 0
+ 5.096u 0 5.098u 0 5.100u 0 5.102u 0 5.104u 0 5.106u 0 5.108u 0 5.110u 0 5.112u 0 5.114u 0
+ 5.116u 0 5.118u 0 5.120u 0 5.122u 0 5.124u 0 5.126u 0 5.128u 0 5.130u 0 5.132u 0 5.134u 0
+ 5.136u 0 5.138u 0 5.140u 0 5.142u 0 5.144u 0 5.146u 0 5.148u 0 5.150u 0 5.152u 0 5.154u 0
+ 5.156u 0 5.158u 0 5.160u 0 5.162u 0 5.164u 0 5.166u 0 5.168u 0 5.170u 0 5.172u 0 5.174u 0
+ 5.176u 0 5.178u 0 5.180u 0 5.182u 0 5.184u 0 5.186u 0 5.188u 0 5.190u 0 5.192u 0 5.194u 0
+ 5.196u 0 5.198u 0 5.200u 0 10.000u 0 10.002u 0 10.004u 0 10.006u 0 10.008u 0 10.010u 0
+ 10.012u 0 10.014u 0 10.016u 0 10.018u 0 10.020u 0 10.022u 0 10.024u 0 10.026u 0 10.028u 0
+ 10.030u 0 10.032u 0 10.034u 0 10.036u 0 10.038u 0 10.040u 0 10.042u 0 10.044u 0 10.046u 0
+ 10.048u 0 10.050u 0 10.052u 0 10.054u 0 10.056u 0 10.058u 0 10.060u 0 10.062u 0 10.064u 0
+ 10.066u 0 10.068u 0 10.070u 0 10.072u 0 10.074u 0 10.076u 0 10.078u 0 10.080u 0 10.082u 0
+ 10.084u 0 10.086u 0 10.088u 0 10.090u 0 10.092u 0 10.094u 0 10.096u 0 10.098u 0 10.100u 0
+ 10.102u 0 10.104u 0 10.106u 0 10.108u 0 10.110u 0 10.112u 0 10.114u 0 10.116u 0 10.118u 0
+ 10.120u 0 10.122u 0 10.124u 0 10.126u 0 10.128u 0 10.130u 0 10.132u 0 10.134u 0 10.136u 0
+ 10.138u 0 10.140u 0 10.142u 0 10.144u 0 10.146u 0 10.148u 0 10.150u 0 10.152u 0 10.154u 0
+ 10.156u 0 10.158u 0 10.160u 0 10.162u 0 10.164u 0 10.166u 0 10.168u 0 10.170u 0 10.172u 0
+ 10.174u 0 10.176u 0 10.178u 0 10.180u 0 10.182u 0 10.184u 0 10.186u 0 10.188u 0 10.190u 0
+ 10.192u 0 10.194u 0 10.196u 0 10.198u 0 10.200u 0)
rgrid grid 0 1k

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
