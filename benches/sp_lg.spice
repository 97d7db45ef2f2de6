sp_lg: S-parameters in low gain, 1 to 60 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* KLU solves the extracted core several times faster than ngspice's default solver, which
* the noise decks keep because .noise does not run with KLU
.option klu

.param lowgain_on = 1
.include fixture.spice

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* 25 MHz steps put 23.9, 24.125 and 24.35 GHz on the grid
.control
sp lin 2361 1e9 60e9
write sp_lg.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
