asymmetric two-port, S-parameter index convention
* port 1 sees 50 ohm, a VCCS drives port 2, which sees 100 ohm
* expected: S11 = 0, S12 = 0, S21 = -4/3, S22 = 1/3
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 50
g1 out 0 in 0 0.04
rout out 0 100
.control
set num_threads=1
sp lin 3 1e9 3e9
write asym_sp.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
