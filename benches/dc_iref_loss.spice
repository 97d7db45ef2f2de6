dc_iref_loss: reference current lost for 300 ns while enabled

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
vvddl vddl 0 pwl(0 0 100n {vddl})

* reference current lost from 3 us to 3.3 us
iiref 0 iref pwl(0 {iref_ua*1u} 3u {iref_ua*1u} 3.01u 0 3.3u 0 3.31u {iref_ua*1u})

* breakpoints every 2 ns for 100 ns after EN rises and after IREF returns, as in the dc bench
vgrid grid 0 pwl(1u 0 1.002u 0 1.004u 0 1.006u 0 1.008u 0 1.010u 0 1.012u 0 1.014u 0
+ 1.016u 0 1.018u 0 1.020u 0 1.022u 0 1.024u 0 1.026u 0 1.028u 0 1.030u 0 1.032u 0 1.034u 0
+ 1.036u 0 1.038u 0 1.040u 0 1.042u 0 1.044u 0 1.046u 0 1.048u 0 1.050u 0 1.052u 0 1.054u 0
+ 1.056u 0 1.058u 0 1.060u 0 1.062u 0 1.064u 0 1.066u 0 1.068u 0 1.070u 0 1.072u 0 1.074u 0
+ 1.076u 0 1.078u 0 1.080u 0 1.082u 0 1.084u 0 1.086u 0 1.088u 0 1.090u 0 1.092u 0 1.094u 0
+ 1.096u 0 1.098u 0 1.100u 0 3.300u 0 3.302u 0 3.304u 0 3.306u 0 3.308u 0 3.310u 0 3.312u 0
+ 3.314u 0 3.316u 0 3.318u 0 3.320u 0 3.322u 0 3.324u 0 3.326u 0 3.328u 0 3.330u 0 3.332u 0
+ 3.334u 0 3.336u 0 3.338u 0 3.340u 0 3.342u 0 3.344u 0 3.346u 0 3.348u 0 3.350u 0 3.352u 0
+ 3.354u 0 3.356u 0 3.358u 0 3.360u 0 3.362u 0 3.364u 0 3.366u 0 3.368u 0 3.370u 0 3.372u 0
+ 3.374u 0 3.376u 0 3.378u 0 3.380u 0 3.382u 0 3.384u 0 3.386u 0 3.388u 0 3.390u 0 3.392u 0
+ 3.394u 0 3.396u 0 3.398u 0 3.400u 0)
rgrid grid 0 1k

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
