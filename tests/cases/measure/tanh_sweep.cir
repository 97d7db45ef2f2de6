tanh limiter after a matched 50 ohm source, staircase of six levels at 24.125 GHz
* v(out) = 0.1 tanh(v(in) / 0.1) has 0 dB of small-signal gain from the available power, and
* its input 1 dB point is at v(in) = 0.0712697 peak: EMF 0.142539, -12.942 dBm available
.func emf(level) {sqrt(0.4*pow(10, level/10))}
.param period = {1/24.125g}

* levels -40, -15, -14, -13, -12 and -11 dBm; each step adds the rise in EMF in phase
v0 n1 0 dc 0 sin(0 {emf(-40)} 24.125g 0 0 0)
v1 n2 n1 dc 0 sin(0 {emf(-15)-emf(-40)} 24.125g {10*period} 0 0)
v2 n3 n2 dc 0 sin(0 {emf(-14)-emf(-15)} 24.125g {20*period} 0 0)
v3 n4 n3 dc 0 sin(0 {emf(-13)-emf(-14)} 24.125g {30*period} 0 0)
v4 n5 n4 dc 0 sin(0 {emf(-12)-emf(-13)} 24.125g {40*period} 0 0)
v5 emf n5 dc 0 sin(0 {emf(-11)-emf(-12)} 24.125g {50*period} 0 0)
rs emf in 50
rin in 0 50
bout out 0 v = 0.1 * tanh(v(in) / 0.1)
rl out 0 50

.control
set num_threads=1
tran 0.5p 2.48704663212e-09
write tanh_sweep.raw v(emf) v(in) v(out)
.endc
.end
