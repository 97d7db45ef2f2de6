Design failures
===============

Each failure met while the amplifier was brought up, with its cause and the fix that was built. Figures are from ``signoff sim signoff/lna.toml BENCH --corner tt`` unless the entry names another run.

Input stage oscillating below the band
--------------------------------------

The first cut, with a 400 pH primary on T2, had mu of -1.01 at 16 GHz and S11 above 0 dB from 16 to 19 GHz. Below its own resonance the primary makes Q1's collector load inductive, and Q1's base-collector capacitance turns that into a negative resistance at the base. The gain boost of the DTC adds to it. The primary was cut to about 170 pH, which moves the collector resonance above the band, and the coils were tuned again for match and noise. mu is now above 1.09 from 5 to 60 GHz.

Gain step of 3 dB instead of 11 dB
----------------------------------

The first gain step used a 150 fF coupling capacitor and a 2 um wide rppd. The capacitor alone is 44 ohm at 24 GHz, and the rppd's contact resistance (about 17 ohm per end at 2 um) kept the shunt far above the 30 ohm that the base needs for an 11 dB step. The coupling capacitor is now 0.6 pF, the shunt rppd 50 um wide and 1 um long, and the switch 32 um wide. The step is 11.1 dB at tt.

Crash of the S-parameter bench
------------------------------

ngspice 45 stopped with a segmentation fault on a ``meas`` statement over the results of an ``sp`` analysis. The S-parameter benches now only write the raw file, and the figures come from the measurement code (``python3 -m lna.measure sp``).

Mirror ratio off by its density offset
--------------------------------------

With one reference emitter at 100 uA against 375 uA per emitter in Q1, the reference's Vbe is 34 to 48 mV low, and the error grows with temperature. A plain ratio of 45 gave 3.6 mA. Two helpers at a density ratio near five now put the same step back between the two bases, and the reference's base rppd (68 kohm) lifts the current where the current gain is low. The stack current is 4.43 to 4.57 mA over the five corners (dc bench, schematic).

Idle helper at the full supply
------------------------------

The helpers' collectors hung on resistors to VCC. With no current, during the supply ramp and while IREF was late, each sat at VCC with its emitter at ground. The helpers' supply is now a switched rail that is up only while the mirror runs.

Q2 lifting X while IREF is late
-------------------------------

With VB2 following EN alone, Q2 lifted X to VB2 less one Vbe at 20 uA, about 1.6 V at ff_hot, while Q1 had no current. The enabled state without IREF is now held by a switched sink at X, and the order of the enable edges is set as described in the datasheet.

Stack overshoot at the enable edges
-----------------------------------

Q1 turned on in about 6 ns while Q2's base, bypassed to X through 2.7 pF behind 1 kohm, followed X down. X carries about 16 pF, so the 4.5 mA imbalance pulled it to 0.66 V and Q2 saw 1.86 V. At EN fall the opposite happened and Q1 saw up to 1.8 V. Q2's base bypass now returns to ground, so Q2 acts as a stiff follower at any edge, and the bias raises VB2 before Q1 turns on and drops it after Q1 turns off.
