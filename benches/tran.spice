tran: 24.125 GHz tone through the whole amplifier, high and low gain

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* KLU solves the extracted core several times faster than ngspice's default solver, which
* the noise decks keep because .noise does not run with KLU
.option klu

.param lowgain_on = 0
.include fixture.spice

* -40 dBm available from 50 ohm: 6.3246 mV open-circuit amplitude
vsource source 0 dc 0 sin(0 6.3246m 24.125g)
rsource source rfin 50
rmixer rfout 0 50

* the run starts from the settled bias, 0.5 ps steps over 3 ns; the gain is read over the
* last 20 periods, and a 5 ns run gives the same gain to 0.0001 dB at tt
.control
save v(rfout)
tran 0.5p 3n
write tran.raw v(rfout)
alterparam lowgain_on = 1
reset
tran 0.5p 3n
set appendwrite
write tran.raw v(rfout)
.endc
.end
