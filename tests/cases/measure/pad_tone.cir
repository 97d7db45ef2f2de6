6 dB pad and a square-law stage, -40 dBm tone at 24.125 GHz
* available power -40 dBm from 50 ohm needs a 6.32456 mV peak source
* v(out) = v(x) + 50 v(x)^2, so H2/H1 = 25 |v(x)| peak
vs src 0 dc 0 sin(0 6.32456e-3 24.125e9)
rs src in 50
r1 in mid 16.61396
r2 mid x 16.61396
r3 mid 0 66.93101
rx x 0 50
bsq out 0 v = v(x) + 50 * v(x) * v(x)
rl out 0 50
* tight tolerances, because H2 is 28 dB below a 1.6 mV tone
.options reltol=1e-7 vntol=1e-13 abstol=1e-15
.control
set num_threads=1
tran 0.25p 1.2n
alter @vs[sin] = [ 0 3.16228e-3 24.125e9 ]
tran 0.25p 1.2n
write pad_tone.raw tran1.all tran2.all
.endc
.end
