noise_band: noise figure from 20 to 28 GHz in high gain, for the datasheet plot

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

* 125 MHz steps put 24.125 GHz on the grid
.control
noise v(rfout) vsource lin 65 20e9 28e9
setplot noise1
write noise_band.raw inoise_spectrum onoise_spectrum
.endc
.end
