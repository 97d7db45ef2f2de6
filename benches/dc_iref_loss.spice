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

* breakpoints every 2 ns for 200 ns after EN rises and after IREF returns, as in the dc bench
vgrid grid 0 pwl(1.000u 0 1.002u 0 1.004u 0 1.006u 0 1.008u 0 1.010u 0 1.012u 0 1.014u 0
+ 1.016u 0 1.018u 0 1.020u 0 1.022u 0 1.024u 0 1.026u 0 1.028u 0 1.030u 0 1.032u 0 1.034u 0
+ 1.036u 0 1.038u 0 1.040u 0 1.042u 0 1.044u 0 1.046u 0 1.048u 0 1.050u 0 1.052u 0 1.054u 0
+ 1.056u 0 1.058u 0 1.060u 0 1.062u 0 1.064u 0 1.066u 0 1.068u 0 1.070u 0 1.072u 0 1.074u 0
+ 1.076u 0 1.078u 0 1.080u 0 1.082u 0 1.084u 0 1.086u 0 1.088u 0 1.090u 0 1.092u 0 1.094u 0
+ 1.096u 0 1.098u 0 1.100u 0 1.102u 0 1.104u 0 1.106u 0 1.108u 0 1.110u 0 1.112u 0 1.114u 0
+ 1.116u 0 1.118u 0 1.120u 0 1.122u 0 1.124u 0 1.126u 0 1.128u 0 1.130u 0 1.132u 0 1.134u 0
+ 1.136u 0 1.138u 0 1.140u 0 1.142u 0 1.144u 0 1.146u 0 1.148u 0 1.150u 0 1.152u 0 1.154u 0
+ 1.156u 0 1.158u 0 1.160u 0 1.162u 0 1.164u 0 1.166u 0 1.168u 0 1.170u 0 1.172u 0 1.174u 0
+ 1.176u 0 1.178u 0 1.180u 0 1.182u 0 1.184u 0 1.186u 0 1.188u 0 1.190u 0 1.192u 0 1.194u 0
+ 1.196u 0 1.198u 0 1.200u 0 3.300u 0 3.302u 0 3.304u 0 3.306u 0 3.308u 0 3.310u 0 3.312u 0
+ 3.314u 0 3.316u 0 3.318u 0 3.320u 0 3.322u 0 3.324u 0 3.326u 0 3.328u 0 3.330u 0 3.332u 0
+ 3.334u 0 3.336u 0 3.338u 0 3.340u 0 3.342u 0 3.344u 0 3.346u 0 3.348u 0 3.350u 0 3.352u 0
+ 3.354u 0 3.356u 0 3.358u 0 3.360u 0 3.362u 0 3.364u 0 3.366u 0 3.368u 0 3.370u 0 3.372u 0
+ 3.374u 0 3.376u 0 3.378u 0 3.380u 0 3.382u 0 3.384u 0 3.386u 0 3.388u 0 3.390u 0 3.392u 0
+ 3.394u 0 3.396u 0 3.398u 0 3.400u 0 3.402u 0 3.404u 0 3.406u 0 3.408u 0 3.410u 0 3.412u 0
+ 3.414u 0 3.416u 0 3.418u 0 3.420u 0 3.422u 0 3.424u 0 3.426u 0 3.428u 0 3.430u 0 3.432u 0
+ 3.434u 0 3.436u 0 3.438u 0 3.440u 0 3.442u 0 3.444u 0 3.446u 0 3.448u 0 3.450u 0 3.452u 0
+ 3.454u 0 3.456u 0 3.458u 0 3.460u 0 3.462u 0 3.464u 0 3.466u 0 3.468u 0 3.470u 0 3.472u 0
+ 3.474u 0 3.476u 0 3.478u 0 3.480u 0 3.482u 0 3.484u 0 3.486u 0 3.488u 0 3.490u 0 3.492u 0
+ 3.494u 0 3.496u 0 3.498u 0 3.500u 0)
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
