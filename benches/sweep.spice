sweep: power sweep of the whole amplifier at 24.125 GHz, high and low gain

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param lowgain_on = 0
.include fixture.spice

* levels in dBm available from 50 ohm: -40, then 2 dB steps from -30 (high gain) or -20 (low gain)
.param shift = {10*lowgain_on}
.func emf(level) {sqrt(0.4*pow(10, level/10))}
.param period = {1/24.125g}

* each step is a sine source adding the rise in EMF, started in phase after 10 periods
vstep0 n1 0 dc 0 sin(0 {emf(-40)} 24.125g 0 0 0)
vstep1 n2 n1 dc 0 sin(0 {emf(-30+shift)-emf(-40)} 24.125g {10*period} 0 0)
vstep2 n3 n2 dc 0 sin(0 {emf(-28+shift)-emf(-30+shift)} 24.125g {20*period} 0 0)
vstep3 n4 n3 dc 0 sin(0 {emf(-26+shift)-emf(-28+shift)} 24.125g {30*period} 0 0)
vstep4 n5 n4 dc 0 sin(0 {emf(-24+shift)-emf(-26+shift)} 24.125g {40*period} 0 0)
vstep5 n6 n5 dc 0 sin(0 {emf(-22+shift)-emf(-24+shift)} 24.125g {50*period} 0 0)
vstep6 n7 n6 dc 0 sin(0 {emf(-20+shift)-emf(-22+shift)} 24.125g {60*period} 0 0)
vstep7 n8 n7 dc 0 sin(0 {emf(-18+shift)-emf(-20+shift)} 24.125g {70*period} 0 0)
vstep8 n9 n8 dc 0 sin(0 {emf(-16+shift)-emf(-18+shift)} 24.125g {80*period} 0 0)
vstep9 n10 n9 dc 0 sin(0 {emf(-14+shift)-emf(-16+shift)} 24.125g {90*period} 0 0)
vstep10 n11 n10 dc 0 sin(0 {emf(-12+shift)-emf(-14+shift)} 24.125g {100*period} 0 0)
vstep11 emf n11 dc 0 sin(0 {emf(-10+shift)-emf(-12+shift)} 24.125g {110*period} 0 0)
rsource emf rfin 50
rmixer rfout 0 50

* 12 steps of 10 periods from the settled bias, 0.5 ps steps
.control
save v(emf) v(rfout)
tran 0.5p 4.97409326425e-09
write sweep.raw v(emf) v(rfout)
alterparam lowgain_on = 1
reset
tran 0.5p 4.97409326425e-09
set appendwrite
write sweep.raw v(emf) v(rfout)
.endc
.end
