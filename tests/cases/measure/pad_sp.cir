6 dB matched T pad, S-parameters
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 16.61396
r2 mid out 16.61396
r3 mid 0 66.93101
.control
set num_threads=1
sp lin 60 1e9 60e9
write pad_sp.raw s_1_1 s_1_2 s_2_1 s_2_2
set filetype=ascii
write pad_sp_ascii.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
