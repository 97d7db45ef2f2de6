* lumped coils and transformers of LNA24
*
* Every winding is a series inductor with a skin-effect ladder: a DC resistance, a main
* inductance and one rung (rung resistor across rung inductor). The rung's loss rises with
* frequency and the DC resistance carries the rest, so that at coil_f0 the winding has
* inductance l and quality factor coil_q:
*   rung:  x = w0 l1 / r1,  r1 x^2 / (1 + x^2) = coil_share w0 l / coil_q,  l1 = coil_frac l
*   main:  l0 = l (1 - coil_frac / (1 + x^2)),  rdc = (1 - coil_share) w0 l / coil_q
* Transformers couple the main inductances with kmain = coil_k / coil_l0frac, so that the
* whole windings couple by coil_k at coil_f0. Every winding end carries the estimated shunt
* capacitance cend to ground. Coupling between separate coils is not modelled.

.param coil_f0 = 24.125g
.param coil_q = 12
.param coil_k = 0.7
.param coil_frac = 0.15
.param coil_share = 0.75
.param coil_c1 = {coil_share/(coil_q*coil_frac)}
.param coil_x = {(1 - sqrt(1 - 4*coil_c1*coil_c1))/(2*coil_c1)}
.param coil_l0frac = {1 - coil_frac/(1 + coil_x*coil_x)}
.param coil_kmain = {coil_k/coil_l0frac}

.subckt coil a b l=100p cend=8f
.param omega = {2*3.141592653589793*coil_f0}
rdc a n1 {(1 - coil_share)*omega*l/coil_q}
lmain n1 n2 {coil_l0frac*l}
lrung n2 b {coil_frac*l}
rrung n2 b {omega*coil_frac*l/coil_x}
ca a 0 {cend}
cb b 0 {cend}
.ends coil

* two windings, dots at p1 and s1
.subckt xfmr p1 p2 s1 s2 lp=100p lsec=100p cend=8f
.param omega = {2*3.141592653589793*coil_f0}
rdcp p1 np1 {(1 - coil_share)*omega*lp/coil_q}
lmainp np1 np2 {coil_l0frac*lp}
lrungp np2 p2 {coil_frac*lp}
rrungp np2 p2 {omega*coil_frac*lp/coil_x}
rdcs s1 ns1 {(1 - coil_share)*omega*lsec/coil_q}
lmains ns1 ns2 {coil_l0frac*lsec}
lrungs ns2 s2 {coil_frac*lsec}
rrungs ns2 s2 {omega*coil_frac*lsec/coil_x}
kps lmainp lmains {coil_kmain}
cp1 p1 0 {cend}
cp2 p2 0 {cend}
cs1 s1 0 {cend}
cs2 s2 0 {cend}
.ends xfmr

* primary and two secondaries, dots at p1, s1 and t1
.subckt xfmr3 p1 p2 s1 s2 t1 t2 lp=100p lsec=100p lter=100p cend=8f
.param omega = {2*3.141592653589793*coil_f0}
rdcp p1 np1 {(1 - coil_share)*omega*lp/coil_q}
lmainp np1 np2 {coil_l0frac*lp}
lrungp np2 p2 {coil_frac*lp}
rrungp np2 p2 {omega*coil_frac*lp/coil_x}
rdcs s1 ns1 {(1 - coil_share)*omega*lsec/coil_q}
lmains ns1 ns2 {coil_l0frac*lsec}
lrungs ns2 s2 {coil_frac*lsec}
rrungs ns2 s2 {omega*coil_frac*lsec/coil_x}
rdct t1 nt1 {(1 - coil_share)*omega*lter/coil_q}
lmaint nt1 nt2 {coil_l0frac*lter}
lrungt nt2 t2 {coil_frac*lter}
rrungt nt2 t2 {omega*coil_frac*lter/coil_x}
kps lmainp lmains {coil_kmain}
kpt lmainp lmaint {coil_kmain}
kst lmains lmaint {coil_kmain}
cp1 p1 0 {cend}
cp2 p2 0 {cend}
cs1 s1 0 {cend}
cs2 s2 0 {cend}
ct1 t1 0 {cend}
ct2 t2 0 {cend}
.ends xfmr3
