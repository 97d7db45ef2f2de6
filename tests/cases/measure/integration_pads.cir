matched pads as integration cases, and a known impedance at the VCC pin
* hg: case a is a 6 dB pad, case b a 3 dB pad; lg: the other way round
* vcc: 1 A into 10 ohm and 1 nH in hg, into 4 ohm and 1 nH in lg
.param r1 = 16.61396
.param r3 = 66.93101
.param rvcc = 10
v1 in 0 dc 0 ac 0 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
ra in mid {r1}
rb mid out {r1}
rc mid 0 {r3}
iprobe 0 vcc dc 0 ac 1
rvcc vcc vccl {rvcc}
lvcc vccl 0 1n
.control
set num_threads=1
sp lin 60 1e9 60e9
write pads_hg_a.raw s_1_1 s_1_2 s_2_1 s_2_2
write pads_lg_b.raw s_1_1 s_1_2 s_2_1 s_2_2
ac lin 10 0.1e9 1e9
write pads_hg_vcc.raw v(vcc)
alterparam r1 = 8.549883
alterparam r3 = 141.9280
alterparam rvcc = 4
reset
sp lin 60 1e9 60e9
write pads_hg_b.raw s_1_1 s_1_2 s_2_1 s_2_2
write pads_lg_a.raw s_1_1 s_1_2 s_2_1 s_2_2
ac lin 10 0.1e9 1e9
write pads_lg_vcc.raw v(vcc)
.endc
.end
