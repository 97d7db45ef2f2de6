* placeholder leads for trials, replaced by the floorplan generator
.subckt lead_b1c pin coil
rb1c pin mid 0.05
lb1c mid coil {lead_l*30e-12}
.ends lead_b1c
.subckt lead_b1 pin coil
rb1 pin mid 0.05
lb1 mid coil {lead_l*30e-12}
.ends lead_b1
.subckt lead_e1 pin coil
re1 pin mid 0.05
le1 mid coil {lead_l*30e-12}
.ends lead_e1
.subckt lead_e1l pin coil
re1l pin mid 0.05
le1l mid coil {lead_l*30e-12}
.ends lead_e1l
.subckt lead_c1 pin coil
rc1 pin mid 0.05
lc1 mid coil {lead_l*30e-12}
.ends lead_c1
.subckt lead_x_primary pin coil
rx_primary pin mid 0.05
lx_primary mid coil {lead_l*30e-12}
.ends lead_x_primary
.subckt lead_x_emitter pin coil
rx_emitter pin mid 0.05
lx_emitter mid coil {lead_l*30e-12}
.ends lead_x_emitter
.subckt lead_e2 pin coil
re2 pin mid 0.05
le2 mid coil {lead_l*30e-12}
.ends lead_e2
.subckt lead_b2 pin coil
rb2 pin mid 0.05
lb2 mid coil {lead_l*30e-12}
.ends lead_b2
.subckt lead_b2c pin coil
rb2c pin mid 0.05
lb2c mid coil {lead_l*30e-12}
.ends lead_b2c
.subckt lead_c2 pin coil
rc2 pin mid 0.05
lc2 mid coil {lead_l*30e-12}
.ends lead_c2
.subckt lead_vcc pin coil
rvcc pin mid 0.05
lvcc mid coil {lead_l*30e-12}
.ends lead_vcc
