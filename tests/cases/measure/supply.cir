supplies with a known start-up, power and collector-emitter voltages
* vcc load follows EN through a 100 ns RC, so t_on = 100 ns * ln(20) plus about half the rise
vvcc vcc 0 dc 2.5
ven en 0 dc 0 pulse(0 1 100n 1n 1n 10u 20u)
ren en enf 1k
cen enf 0 100p
bload vcc 0 i = 1m * v(enf)
* vddl 1.2 V into 600 ohm, 2.4 mW
vvddl vddl 0 dc 1.2
rddl vddl 0 600
* 100 uA into 10 kohm, 0.1 mW
ib 0 nb dc 100u
rb nb 0 10k
* dividers from a separate reference: pair 1 VCE = 1.0 V, pair 2 VCE = 1.5 V
vref ref 0 dc 2.5
rc1a ref c1 13
rc1b c1 0 12
re1a ref e1 23
re1b e1 0 2
rc2a ref c2 5
rc2b c2 0 20
re2a ref e2 20
re2b e2 0 5
.control
set num_threads=1
save all @ib[current]
tran 1n 1.5u 0 1n
write supply.raw all
.endc
.end
