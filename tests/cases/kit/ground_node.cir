a ground impedance outside a subcircuit whose ground port is named gnd or vss
* each block is 1 ohm from its input to its own ground port; the port meets node 0 through
* 1 nH, which at 1 GHz is 6.28 ohm, so the input sees 1 + j6.28 ohm unless ngspice shorts it
.subckt block_gnd in gnd
r1 in gnd 1
.ends block_gnd
.subckt block_vss in vss
r1 in vss 1
.ends block_vss

iin_gnd 0 in_gnd dc 0 ac 1
xgnd in_gnd ground_gnd block_gnd
lgnd ground_gnd 0 1n

iin_vss 0 in_vss dc 0 ac 1
xvss in_vss ground_vss block_vss
lvss ground_vss 0 1n

.control
set num_threads=1
ac lin 1 1e9 1e9
let named_gnd_ohm = mag(v(in_gnd))
let named_vss_ohm = mag(v(in_vss))
echo "named_gnd_ohm = $&named_gnd_ohm"
echo "named_vss_ohm = $&named_vss_ohm"
.endc
.end
