* second stage: common emitter on top of the stack, driven through the DTC

.subckt stage2 c2 b2 e2 x b2c vb2 vcc vss ret_x

* 8 emitters carry the stack current at 0.56 mA each
xq2a c2 b2 e2 vss npn13G2 Nx=4
xq2b c2 b2 e2 vss npn13G2 Nx=4

* CX split equally to ground and to VCC, so that X follows a supply ramp. Each half is one
* 36 um plate (1.9 pF, about 15 pH), which resonates near 30 GHz and is about 1.2 ohm at 24 GHz.
xcxg x ret_x vss cap_rfcmim w=36u l=36u wfeed=30u
xcxv x vcc vss cap_rfcmim w=36u l=36u wfeed=30u

* damped second bypass, also split: about 40 ohm in series with 5.4 pF damps the CX loop
* below a few GHz and leaves X alone at 24 GHz
xrdg x xdg vss rppd w=4u l=0.5u b=0
xcdg xdg vss cap_cmim w=60u l=60u
xrdv x xdv vss rppd w=4u l=0.5u b=0
xcdv xdv vcc cap_cmim w=60u l=60u

* cold end of the base winding, to ground: a stiff base lets Q2 follow Q1 at every enable edge;
* one 36 um plate, like each half of CX. CB2 and CXg close Q2's base-emitter loop on a return
* of their own (ret_x), which meets vss only outside the core
xcb2 b2cc ret_x vss cap_rfcmim w=36u l=36u wfeed=30u

* base feed, 1 kohm drops at most 32 mV of Q2's base current
xrb2 vb2 b2cc vss rppd w=0.5u l=1.85u b=0

* base stopper, about 6 ohm in series with the cold end of the base winding, damps Q2's
* base-emitter loop for 0.27 dB of gain at ss_hot; shorted, mu at ff_cold falls to 0.78 near
* 19 GHz, and to 0.42 with a 0.3 nH supply lead
xrstop b2c b2cc vss rppd w=33u l=0.5u b=0

.ends stage2
