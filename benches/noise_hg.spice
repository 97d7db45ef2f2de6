noise_hg: noise figure at 24.125 GHz in high gain

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param lowgain_on = 0
.include fixture.spice

* source and mixer resistors are noiseless; the source noise is taken at 290 K in the measure
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rmixer rfout 0 50 noisy=0

.control
noise v(rfout) vsource lin 1 24.125e9 24.125e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
