* placeholder bias for bring-up of the benches

.subckt bias vcc gnd vddl iref en vb1 vb2 x
xqr iref iref er gnd npn13G2 Nx=1
xrr er gnd gnd rppd w=0.5u l=3u b=0
xrf iref vb1 gnd rppd w=0.5u l=20u b=0
xr1 vcc vb2 gnd rppd w=0.5u l=4u b=0
xr2 vb2 gnd gnd rppd w=0.5u l=40u b=0
xrx1 vcc x gnd rppd w=0.5u l=96u b=0
xrx2 x gnd gnd rppd w=0.5u l=96u b=0
.ends bias
