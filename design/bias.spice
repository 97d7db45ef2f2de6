* bias of LNA24: stack current mirror, second-base divider, enable

.subckt bias vcc vss vddl iref en vb1 vb2 x cr er ca rb cb vd vm

* mirror reference
* The diode takes one Vbe off the reference's Vce at every current, so start-up never
* leaves the reference at two Vbe while its current is still small.
xqrd iref iref cr vss npn13G2 Nx=1
xqr cr br er vss npn13G2 Nx=1
* nine copies of RE1 at a fifth of its width: 45 times RE1 with the same share of contact resistance
xrre1 er er1 vss rppd w=2u l=1.2u b=0
xrre2 er1 er2 vss rppd w=2u l=1.2u b=0
xrre3 er2 er3 vss rppd w=2u l=1.2u b=0
xrre4 er3 er4 vss rppd w=2u l=1.2u b=0
xrre5 er4 er5 vss rppd w=2u l=1.2u b=0
xrre6 er5 er6 vss rppd w=2u l=1.2u b=0
xrre7 er6 er7 vss rppd w=2u l=1.2u b=0
xrre8 er7 er8 vss rppd w=2u l=1.2u b=0
xrre9 er8 vss vss rppd w=2u l=1.2u b=0
* base feed, 68 kohm: 45 times Q1's 1 kohm plus a share that lifts the current where beta is low
xrbr rb br vss rppd w=0.5u l=130u b=0

* helpers
* The reference runs at a quarter of Q1's current density, so its Vbe is about 40 mV low.
* Two helpers at a density ratio near five put the same PTAT step back between the two bases.
xqb1 cb iref vb1 vss npn13G2 Nx=6
xqb2 cb iref vb1 vss npn13G2 Nx=6
* 3.7 kohm drops 0.5 V at about 130 uA, so the large helper sits near 0.8 V Vce
xrcb vsw cb vss rppd w=1u l=14u b=0
* 100 uA bleed swamps Q1's base current, so the helper's Vbe barely follows beta
xrbb vb1 vss vss rppd w=1u l=36.8u b=0
* The small helper hangs below the large one's collector, which falls whenever VB1 is
* pulled down, so its Vce collapses with its emitter.
xqa ca iref rb vss npn13G2 Nx=1
* 10 kohm collector and 23 kohm bleed: about 40 uA, four times the large helper's density
xrca cb ca vss rppd w=0.5u l=20u b=0
xrba rb vss vss rppd w=0.5u l=44u b=0

* helper rail
* The rail is up only while EN is high and the reference current is present, so an idle
* helper never has VCC on its collector. The gate's pull-down returns to d, so the rail
* drops at once when EN falls, while IREF still drives the helpers.
* 10 um switch drops little at 175 uA; 400 kohm discharges the rail when off
xmsup vsw g vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2
xrsup vsw vss vss rppd w=0.5u l=770u b=0
* 200 kohm pull-up, 12 uA only while the rail is on
xrg vcc g vss rppd w=0.5u l=385u b=0
xmg g iref d vss sg13_hv_nmos w=2u l=0.45u ng=1

* second-base divider
* 200 uA, so Q2's base current moves VB2 little between beta corners
* 20 um switch drops under 50 mV; 1.65 and 2.65 kohm set X near VCC/2 + 0.03 V
xmtop vb2t off2 vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4
xrtop vb2t vb2 vss rppd w=1u l=6.35u b=0
* Nx=1 at 200 uA, within a factor of three of Q2's density, so VB2 tracks Q2's Vbe
xqd1 vb2 vb2 vd vss npn13G2 Nx=1
xqd2 vd vd vm vss npn13G2 Nx=1
xrbot vm vss vss rppd w=1u l=10.2u b=0
* Holds VB2 at X while off, so Q2 never sees reverse base-emitter bias. It is kept weak,
* a few uA, so VB2's bypass charge leaves through the divider rather than into X.
xmclamp vb2 off2 x vss sg13_hv_nmos w=0.5u l=5u ng=1
* The clamp hangs Q2's base bypass (2.7 pF to ground) on X while off. The same capacitance
* to VCC keeps X at half the supply during a fast ramp.
xcvb2 vb2 vcc cap_cmim w=42u l=42u

* X sink while VB2 is up
* 200 uA keeps Q2 conducting when Q1 is off, so X rises by only about Vt ln(23) above its
* enabled value instead of following VB2 at picoamperes.
* 6 kohm sets the 200 uA; the switch adds little
xrsink x xs vss rppd w=1u l=23u b=0
xmsink xs sg vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* The sink comes on about 15 ns after VB2 starts to rise, so it cannot drag X down first.
* It goes off together with VB2.
* 100 kohm and 0.6 pF
xrsg on2 sg vss rppd w=0.5u l=192u b=0
xcsg sg vss cap_cmim w=20u l=20u
xmsgoff sg off2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* X held at half supply while the stack is off
* 2 x 62 kohm, 20 uA of the 30 uA disabled budget
xrxt vcc x vss rppd w=0.5u l=119u b=0
xrxb x vss vss rppd w=0.5u l=119u b=0

* enable
* Each enable node is pulled up to VCC and released by EN, so EN low keeps the bias off
* with or without VDDL. VDDL feeds only the VB1 pull-down, so EN high turns the bias on
* even when VDDL is missing.
* 200 kohm pull-ups draw 12 uA each, only while EN is high; 4 um switches pull down at EN = 1.08 V
xrd vcc d vss rppd w=0.5u l=385u b=0
xmen dn en vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* d also waits for sg, the sink's delayed enable, so the helper rail and the dump's release
* follow VB2 in every order of VCC, VDDL and EN. Without it, EN rising with VCC pulled d down
* before ddelay had charged, and the mirror started before VB2 was up.
* 2 um, as xmg: in series with xmen it holds d within 25 mV of ground against 200 kohm (ss_hot)
xmgs d sg dn vss sg13_hv_nmos w=2u l=0.45u ng=1

* VB2 on early and off late
* dslow falls at once with EN and rises over about 60 ns, because its capacitor returns to VCC
xrds vcc dslow vss rppd w=0.5u l=385u b=0
* 0.29 pF with 200 kohm
xcds dslow vcc cap_cmim w=14u l=14u
xmens dslow en vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* small inverters, they drive only gates
xmpi1 on2 dslow vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xmni1 on2 dslow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmpi2 off2 on2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xmni2 off2 on2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* reference dump
* ddelay follows d through about 30 ns, so IREF collapses only after the helper rail has
* dropped, and the mirror is released about 30 ns after d falls, with VB2 up. Its capacitor
* returns to ground, so a supply ramp with EN already high cannot lift ddelay and take IREF.
* 100 kohm and 0.3 pF
xrdd d ddelay vss rppd w=0.5u l=192u b=0
xcdd ddelay vss cap_cmim w=14u l=14u
* 4 um sinks all of IREF below the helpers' threshold
xmiref iref ddelay vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* EN decode on VDDL
xmpinv enb en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmninv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2 um empties VB1 and Q1's 2.7 pF base bypass within a few ns
xmvb1 vb1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends bias
