LNA24 datasheet
===============

LNA24 is a 24.125 GHz low-noise amplifier on IHP SG13G2 for the receive path of a wearable vital-sign radar patch. It drives a mixer input of 50 ohm with 30 fF and offers a high-gain mode and a low-gain mode for strong leakage and chest reflections.

Circuit
-------

Two npn13G2 common-emitter stages are stacked on one bias current of 4.5 mA, so the second stage reuses the first stage's current. Q1, at the bottom, is matched to 50 ohm through the base transformer T1 and the emitter coil Le. Its collector drives the three-winding transformer T2: the primary runs from X to Q1's collector, one secondary from X to Q2's emitter and one from Q2's base to its bypassed cold end, with the two secondaries in anti-phase so that Q2's base-emitter swing is the sum of both. The collector coil Lc and a 1.2 pF DC block tune Q2's collector to the mixer input.

At DC Q1 is the current sink set by the mirror, and Q2 is an emitter follower whose base sits at VB2, so X sits one Vbe below VB2. Q2's base cold end is bypassed to ground, which keeps the follower stiff at the enable edges. Every bypass at X is split equally between GND and VCC, so X follows a supply ramp.

The bias block holds the mirror, the VB2 string, an always-on divider that holds X near half the supply while the stack is off, and the enable logic. The mirror's ratio of about 45 is set by emitter resistors (RE1 and a chain of nine copies of it at a fifth of its width), not by emitter area. The amplifier is off whenever EN is low or VDDL is missing.

The low-gain mode switches a 0.6 pF capacitor, a 6 ohm rppd and a 32 um sg13_lv switch from Q1's base to ground, which lowers the gain by about 11 dB.

The coils are lumped models outside the drawn core. Each winding has a quality factor of 12 at 24.125 GHz from a DC resistance and one skin-effect rung whose loss rises with frequency, windings of one transformer couple with k = 0.7 at 24.125 GHz, and every winding end carries an estimated shunt capacitance of 8 fF. No coupling between separate coils is modelled.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - range
     - function
   * - RFIN
     - RF input
     - 50 ohm
     - DC grounded through T1's primary
   * - RFOUT
     - RF output
     - 50 ohm with 30 fF
     - AC coupled
   * - VCC
     - supply
     - 2.4 to 2.6 V, ramp of 100 ns or slower
     - stack and bias
   * - GND
     - ground
     -
     - substrate, emitters and bypasses
   * - IREF
     - bias input
     - 100 uA into the pin, present whenever EN is high
     - sets the stack current
   * - VDDL
     - logic supply
     - 1.08 to 1.32 V
     - EN decode, a few uA
   * - EN
     - logic input
     - 0 or VDDL
     - high turns the amplifier on
   * - LOWGAIN
     - logic input
     - 0 or VDDL
     - high selects the low-gain mode

Measurement conventions
-----------------------

S-parameters are referred to 50 ohm at both ports, with the mixer's 30 fF as part of the load at RFOUT. The noise figure comes from ngspice's .noise at 24.125 GHz with the source resistor and the mixer's 50 ohm written noiseless. The source's noise is taken at 290 K whatever the circuit temperature, and the mixer's own noise belongs to the mixer. The tone gain is the fundamental at RFOUT over the last 20 periods of a 5 ns transient of a -40 dBm tone from 50 ohm. DC power includes VCC, VDDL and the IREF pin over a window of the dc bench before LOWGAIN first toggles.

Results
-------

The figures come from ``signoff run signoff/lna.toml`` on the schematic (the core is not drawn yet) and are written by ``python3 -m lna.results corners`` and ``python3 -m lna.results extras`` from that run. Rows of the specification at each corner:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - gain_hg
     - 16.864
     - 14.629
     - 16.233
     - 17.402
     - 18.698
   * - nf_hg
     - 2.8663
     - 3.6154
     - 2.7001
     - 3.1002
     - 2.319
   * - s11_hg
     - -19.549
     - -20.308
     - -27.965
     - -12.802
     - -11.231
   * - mu_hg
     - 1.0102
     - 1.012
     - 1.012
     - 1.0084
     - 1.0084
   * - mu_lg
     - 1.0102
     - 1.012
     - 1.012
     - 1.0084
     - 1.0084
   * - gain_lg
     - 5.7803
     - 5.5967
     - 6.256
     - 6.0211
     - 6.5343
   * - pdc
     - 12.923
     -
     -
     -
     -
   * - vce
     - 1.3682
     - 1.3302
     - 1.2948
     - 1.4485
     - 1.4174
   * - function_tt
     - 16.823
     -
     -
     -
     -
   * - function
     - 16.823
     - 14.585
     - 16.188
     - 17.365
     - 18.662
   * - startup
     - 117.4
     - 134.95
     - 124.06
     - 109.79
     - 102.75
   * - nf_typical
     - 2.8663
     -
     -
     -
     -

mu is least at 1 GHz, where both ports reflect nearly all power, and lies near 1.1 from 5 to 60 GHz at tt (see the stability plot). The compression rows (ip1db_hg, ip1db_lg), the model's agreement (model_gain) and the stretch row iip3 come from the stage model, which is not built yet. Under mismatch (30 fixed-seed samples at tt) the high-gain S21 lies between 16.63 and 16.98 dB and the highest Vce is 1.376 V. The stretch noise figure of 3.5 dB at typical is met (2.87 dB).

Bench figures that no row of the specification judges:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - dc.vx_v
     - V
     - 1.2557
     - 1.1564
     - 1.1802
     - 1.3315
     - 1.335
   * - dc.istack_ma
     - mA
     - 4.5058
     - 4.4838
     - 4.4461
     - 4.5741
     - 4.5384
   * - dc.idis_ua
     - uA
     - 20.705
     - 17.968
     - 18.157
     - 23.99
     - 24.027
   * - dc.vce_max_v
     - V
     - 1.3682
     - 1.3302
     - 1.2948
     - 1.4485
     - 1.4174
   * - dc_iref_loss.vce_max_v
     - V
     - 1.7226
     - 1.765
     - 1.7371
     - 1.8791
     - 1.686
   * - tran.gain_lg_db
     - dB
     - 5.7511
     - 5.5692
     - 6.2266
     - 5.9922
     - 6.5017
   * - tran.gain_hg_db_h2_dbc
     - dBc
     - -48.121
     - -49.714
     - -50.367
     - -46.033
     - -46.933

``dc.vce_max_v`` covers every state of the dc bench: the VCC ramp with VDDL missing and IREF present, EN high before IREF, the enabled modes, and the disabled state. ``dc_iref_loss.vce_max_v`` is the IREF loss while enabled, which is not supported yet (see the IREF port). The disabled supply current (``dc.idis_ua``) is 24 uA at most, the stack current holds within 4.45 to 4.57 mA, and X stays within VCC/2 + 0.1 V +/- 0.15 V.

Area
----

The core is not drawn yet, so the area is not known.

Figures
-------

.. image:: figures/sparameters_tt.png

.. image:: figures/stability_tt.png

.. image:: figures/sequence_tt.png

The plots are written by ``make figures`` (``python3 -m lna.figures``) from a typical-corner run of the schematic.
