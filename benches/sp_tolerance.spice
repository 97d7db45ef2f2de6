sp_tolerance: S-parameters in high gain with the coils' Q and the straps' inductance off nominal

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

* every coil's Q at 10.8 instead of 12, every strap's inductance 1.3 times the drawing's;
* these lines must follow the include, since the last definition of a parameter wins
.param coil_q = 10.8
.param strap_l = 1.3

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* 25 MHz steps put 23.9, 24.125 and 24.35 GHz on the grid
.control
sp lin 2361 1e9 60e9
write sp_tolerance.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
