kit noise sources: rppd and an on sg13_lv switch, at 24.125 GHz
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt

* each device is fed by a unit AC current, so v() is its impedance and onoise its noise voltage
iresistor 0 resistor dc 0 ac 1
xresistor resistor 0 0 rppd w=0.5u l=1.85u b=0
iswitch 0 switch dc 0 ac 1
vgate gate 0 1.08
xswitch switch gate 0 0 sg13_lv_nmos w=32u l=0.13u ng=16

.control
set num_threads=1
ac lin 1 24.125e9 24.125e9
let resistor_ohm = real(v(resistor))
let switch_ohm = real(v(switch))
print resistor_ohm switch_ohm
noise v(resistor) iresistor lin 1 24.125e9 24.125e9
setplot noise1
let resistor_noise = onoise_spectrum
print resistor_noise
setplot const
noise v(switch) iswitch lin 1 24.125e9 24.125e9
setplot noise3
let switch_noise = onoise_spectrum
print switch_noise
.endc
.end
