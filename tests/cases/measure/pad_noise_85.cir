6 dB matched T pad, noise at 85 C, one frequency
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 16.61396
r2 mid out 16.61396
r3 mid 0 66.93101
rl out 0 50 noisy=0
.temp 85
.control
set num_threads=1
noise v(out) vs lin 1 24.125e9 24.125e9
write pad_noise_85.raw noise1.all
.endc
.end
