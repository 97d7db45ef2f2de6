6 dB matched T pad, noise at 290 K
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 16.61396
r2 mid out 16.61396
r3 mid 0 66.93101
rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(out) vs lin 3 20e9 28e9
write pad_noise_290.raw noise1.all noise2.all
set filetype=ascii
write pad_noise_290_ascii.raw noise1.all noise2.all
.endc
.end
