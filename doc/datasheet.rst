LNA24 datasheet
===============

LNA24 is a 24.125 GHz low-noise amplifier on IHP SG13G2 for the receive path of a wearable vital-sign radar patch. It drives a mixer input of 50 ohm with 30 fF and offers a high-gain mode and a low-gain mode for strong leakage and chest reflections.

Circuit
-------

Two npn13G2 common-emitter stages are stacked on one bias current of 4.5 mA, so the second stage reuses the first stage's current. Q1, at the bottom, is matched to 50 ohm through the base transformer T1 and the emitter coil Le. Its collector drives the three-winding transformer T2: the primary runs from X to Q1's collector, one secondary from X to Q2's emitter and one from Q2's base to its bypassed cold end, with the two secondaries in anti-phase so that Q2's base-emitter swing is the sum of both. The collector coil Lc and a 1.2 pF DC block tune Q2's collector to the mixer input.

At DC Q1 is the current sink set by the mirror, and Q2 is an emitter follower whose base sits at VB2, so X sits one Vbe below VB2. Q2's base cold end is bypassed to ground, which keeps the follower stiff at the enable edges. Every bypass at X is split equally between GND and VCC, so X follows a supply ramp.

The bias block holds the mirror, the VB2 string, an always-on divider that holds X near half the supply while the stack is off, and the enable logic. The mirror's ratio of about 45 is set by emitter resistors (RE1 and a chain of nine copies of it at a fifth of its width), not by emitter area. The amplifier is off whenever EN is low, with or without VDDL, and EN high turns it on even when VDDL is missing. When EN rises, VB2's divider switches on first. The enable node that starts the mirror follows the X sink's enable about 15 ns later, whichever of VCC, VDDL and EN comes up last, so the mirror always starts after VB2 is up. With VCC already up, the reference current is sunk to ground while the amplifier is off and released about 30 ns after that node falls.

The low-gain mode switches a 0.6 pF capacitor, a 7 ohm rppd and a 44 um sg13_lv switch from Q1's base to ground, which lowers the gain by 11.1 dB at tt (9.0 dB at ss_hot, 12.3 dB at ff_cold). The switch's gate is driven at VDDL, and its on-resistance (13 to 17 ohm at tt) follows VDDL, which moves the low gain by 0.8 to 1.2 dB over VDDL's range.

The supply enters the core through a feed resistor of 9.55 ohm (xrfeed, rppd 40 by 1.2 um) ahead of the bypassed supply bus, which damps the bus's bypass against the lead that feeds the IP. A base stopper of about 6 ohm (xrstop, rppd 33 by 0.5 um) lies between the cold end of Q2's base winding and CB2. Each loop's bypass returns to a pin of its own (ret_b1 for CB1, ret_e1 for CE1, ret_x for CXg and CB2, ret_vcc for the supply bypass), and the returns meet the core's ground vss only outside the core.

Every capacitor in an RF current path is a cap_rfcmim, whose model carries the plate's and the feed's inductance and its substrate network. Each is sized so that its series resonance lies above the band: CE1 and CB1 are two 30 um plates each (about 37 GHz), each half of CX and CB2 one 36 um plate (about 30 GHz), CDC a 28 um plate and the supply bypass four 30 um plates.

The coils are lumped models outside the drawn core, grouped in ``design/lna.spice`` into the input network (T1, Le and the emitter straps), the interstage (T2 and the strap at X) and the output network (Lc). Each winding has a quality factor of 12 at 24.125 GHz from a DC resistance and one skin-effect rung whose loss rises with frequency, windings of one transformer couple with k = 0.7 at 24.125 GHz, and every winding end carries an estimated shunt capacitance of 8 fF. No coupling between separate coils is modelled.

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
     - 2.4 to 2.6 V, ramp of 100 ns or slower, fed through 0 to 1 nH
     - stack and bias, through the core's feed resistor
   * - GND
     - ground
     - 0 to 20 pH to the system ground
     - the IP's ground, where the core's vss pins, its bypass returns, the ports and the coils return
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

Modes and control
-----------------

.. list-table::
   :header-rows: 1

   * - EN
     - LOWGAIN
     - VDDL
     - state
   * - low
     - any
     - any
     - off: Q1 and Q2 carry no current, VB2 is off and X is held near VCC/2, supply current 30 uA or less
   * - high
     - low
     - present
     - high gain
   * - high
     - high
     - present
     - low gain, about 11 dB below high gain
   * - low
     - any
     - missing
     - off, as with EN low

The amplifier draws its final supply current within 1 us of EN rising (``dc.t_on_ns``, 126 ns at most). LOWGAIN only switches the AC-coupled shunt at Q1's base, so the stack current and every DC voltage stay where they are when the mode changes (the model bench's stage decks give the same operating point in both modes at every corner). EN and LOWGAIN are driven at VDDL level.

Measurement conventions
-----------------------

S-parameters are referred to 50 ohm at both ports, with the mixer's 30 fF as part of the load at RFOUT. The noise figure comes from ngspice's .noise at 24.125 GHz with the source resistor and the mixer's 50 ohm written noiseless. The source's noise is taken at 290 K whatever the circuit temperature, and the mixer's own noise belongs to the mixer. The tone gain is the fundamental at RFOUT over the last 20 periods of a 5 ns transient of a -40 dBm tone from 50 ohm. DC power includes VCC, VDDL and the IREF pin over a window of the dc bench before LOWGAIN first toggles. Input power is the power available from the 50 ohm source, and the input 1 dB compression point is the available input power at which the gain has fallen 1 dB below its value at -40 dBm.

Run lengths are held near CI's budget of 30 minutes and 160 CPU-minutes on 8 cores. The tone bench runs 3 ns in each mode and reads the gain over the last 20 periods; a 5 ns run gives the same gain to 0.0001 dB at tt. The model bench holds each staircase level 7 periods and measures the last 3; at tt the transistors' high-gain 1 dB point reads 0.23 dB higher with 6 periods than with 8. These levels have not settled, so a steady tone compresses at a lower input level than the staircases show. The dc benches take steps of up to 10 ns, with a breakpoint every 2 ns for the 200 ns after IREF returns and after EN rises, where longer steps stopped the run (see the design failures). On the design before the present bias, against steps of at most 1 ns, dc.vce_max_v moved by at most 1.0 mV and dc.t_on_ns by at most 0.17 ns; that comparison was not repeated. The supply-ramp benches dc_vcc_ramp and dc_supply_ramp take steps of 0.5 ns, because steps of 1 ns stopped dc_vcc_ramp at the hot corners and steps of 2 ns stopped dc_supply_ramp at ss_hot, both where the mirror starts. The RF benches and the model bench's whole-amplifier decks start the operating point's Newton iteration from the enabled bias point at tt, rounded: a .nodeset in ``benches/fixture.spice`` of the pins, the bias block's nets and every HBT's thermal node. Without the thermal nodes Newton failed in nearly every deck, and the operating point then depended on gmin stepping, which failed on one host and not on another, or on ngspice's transient fallback, whose operating points could not be trusted (see the design failures). The model bench's stage decks take the same nodeset with the amplifier's instance name taken off. The S-parameter, tone and dc benches solve with KLU, which gives the figures of ngspice's default solver to at least six digits at tt in a fraction of the time. The noise benches and the model bench keep the default solver, because .noise does not run with KLU and the model bench's operating points did not converge with it.

Operating conditions and limits of use
--------------------------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VCC
     - 2.4 to 2.6 V, ramping up no faster than 0 to 2.5 V in 100 ns
   * - VDDL
     - 1.08 to 1.32 V, in any order with VCC
   * - temperature
     - -20 to 85 C
   * - IREF
     - 100 uA, present whenever EN is high
   * - supply lead
     - 0 to 1 nH between the supply and the VCC pin
   * - ground connection
     - 0 to 20 pH between the IP's ground and the system ground

VCC may ramp up with VDDL, EN and IREF already present: the bench dc_vcc_ramp ramps VCC from 0 V in 100 ns and in 150 ns with the others present from the start and no supply lead, and the highest HBT collector-emitter voltage is 1.207 to 1.315 V at the five corners (row vce_vcc_ramp). VCC and VDDL may also ramp together: the bench dc_supply_ramp ramps both from 0 V in 100 ns and in 150 ns, with EN and LOWGAIN from sg13g2_buf_1 buffers on VDDL (EN's input high), IREF drawn from VCC with 0.15 V of headroom and no supply lead, and the highest HBT collector-emitter voltage is 1.263 to 1.388 V at the five corners (row vce_supply_ramp). VDDL may sit anywhere in its range at any corner: the row gain_lg_vddl holds the low gain to 4 to 8 dB with VDDL at 1.08 and 1.32 V at every corner, and it spans 5.08 dB (ss_hot, 1.32 V) to 7.27 dB (ff_cold, 1.08 V).

IREF must not be removed while EN is high. When it is lost for 300 ns with EN high (bench dc_iref_loss), the large beta helper settles near its open-base breakdown, 1.63 to 1.82 V on the extracted core, above the 1.5 V limit. That case is open.

Results
-------

Every figure below comes from the clean-clone run of ``.ci/run`` on this design (``signoff run signoff/lna.toml``, as in ``make signoff``) on the netlist that Magic extracts from the drawn core, with capacitance only, inside the lumped coils, the drawn straps and return straps of ``design/straps.spice``, the leads of ``design/leads.spice`` and the wire loads of ``design/lna.spice``. The compression rows, the model's agreement and IIP3 come from the stage model, whose stage benches simulate that same extracted netlist at each corner. The tables are written by ``make datasheet`` (``python3 -m lna.results corners``, ``extras``, ``model``, ``rc`` and ``integration`` with ``--rst``) from that run's ``build/signoff/lna/spec`` and ``build/signoff/lna_rc/spec``. The run's verdict is SIGNOFF OPEN because every item that fails stands in ``signoff/pending``: the rows vce_iref_loss and ip1db_hg_agreement, and the planted fault reference_chain_tap, which ip1db_hg no longer catches. ``signoff run signoff/lna_core.toml`` passes DRC, LVS, extraction and its own row, gain_hg at every corner, with SIGNOFF PASS.

Rows of the specification at each corner (the last column says whether a figure comes from the extracted netlist or from the model):

.. include:: results_corners.rst

The worst cases on the extracted core, with their margins, are: high gain 15.23 dB at ss_hot (1.23 dB), noise figure 4.29 dB at ss_hot (0.71 dB), S11 -13.05 dB at ff_cold (5.05 dB), mu 1.0381 in both modes at ff_hot, low gain 6.08 to 6.43 dB at the corners' own VDDL and 5.08 to 7.27 dB with VDDL at either end of its range (0.73 dB to the 8 dB limit at ff_cold), and Vce 1.454 V at ff_hot (46 mV). mu is least at 1 GHz at every corner, where the DC block and T1's grounded primary make both ports nearly lossless. Under mismatch (30 fixed-seed samples at tt) the high-gain S21 is at least 16.75 dB and the highest Vce 1.385 V. The stretch noise figure of 3.5 dB at typical is met with 3.47 dB.

High gain spreads from 15.2 dB (ss_hot) to 18.7 dB (ff_cold), wider than the 16 to 18 dB aimed for. The spread comes from the transistors' corners (fT and current gain at the constant stack current), and the coils were tuned on the extracted core to put the least gain at ss_hot as high as the match, the noise figure, the low-gain window, stability and the integration cases allow. The model's input 1 dB compression point is least at ff_cold in high gain, -15.52 dBm (6.48 dB inside the -22 dBm limit), and at ss_cold in low gain, -4.17 dBm (11.83 dB inside -16 dBm), and it lies above the transistors' own points at every corner (see Agreement with the transistors). The model's gain lies 0.31 to 0.81 dB from the transistors' small-signal gain (model_gain, limit 1 dB). The stretch row iip3 is met at every corner, least at ff_cold with -5.94 dBm. The planted fault reference_chain_tap, which taps the reference chain to ground after the first of its nine units and so cuts the stack current to about 1.6 mA, is no longer caught by ip1db_hg: the model's point stays at -16.0 to -20.0 dBm and the transistors' staircase gives -18.5 to -22.0 dBm, from the same unsettled 7-period steps as below. It stands in ``signoff/pending`` as a listed miss.

RC extraction
~~~~~~~~~~~~~

``signoff/lna_rc.toml`` runs sp_hg and noise_hg on the same GDS extracted with wire resistance as well as capacitance, at the five corners, with rows of the project's own: gain_hg_rc at least 14 dB, nf_hg_rc at most 5 dB, s11_hg_rc at most -8 dB and mu_hg_rc at least 1. Its bench sp_tolerance repeats sp_hg with every coil's Q at 10.8 instead of 12 and every strap at 1.3 times its computed inductance, for gain_hg_tolerance (at least 14 dB) and mu_hg_tolerance (at least 1). The RC extraction sees the resistance of the ground, supply and inner nets, but not the straps between the pins and their devices, which come from ``design/straps.spice`` in both configurations. All six rows are met at every corner in the same clean-clone run (least gain 14.94 dB at ss_hot, most NF 4.53 dB at ss_hot, worst S11 -11.29 dB at ff_cold, least mu 1.042 at ff_hot), and the planted fault base_feed_thin (Q1's base feed drawn as one 0.24 um Metal2 bar, 4.6 ohm in the strap table of the patched drawing) is caught by nf_hg_rc.

.. include:: results_rc.rst

On the landed core, before the redraw, the RC extraction lost 1.2 to 1.6 dB of gain at every corner. With the straps sized for RF current it moves the gain by -0.42 to -0.27 dB and adds 0.20 to 0.24 dB of NF. Before the RF benches started Newton from the enabled bias point, ngspice found the RC netlist's operating point at ff_cold only by its transient fallback, and that corner's high gain moved between runs (18.35 and 17.91 dB). In the clean-clone run of this design every operating point converged without the fallback, and the high gain at ff_cold is 18.28 dB.

Bench figures that no row of the specification judges:

.. include:: results_extras.rst

``dc.vce_max_v`` covers every state of the dc bench: the VCC ramp with VDDL missing and IREF present, EN high before IREF, the enabled modes, and the disabled state. The stack current is ``dc.istack_ma``, the current in Le, and holds within 4.43 to 4.55 mA. The disabled supply current (``dc.idis_ua``) is 23.8 uA at most. The supply ramp with EN already high is the bench dc_vcc_ramp (row vce_vcc_ramp), which reaches at most 1.315 V (ss_hot, 100 ns ramp), and VCC ramping together with VDDL is the bench dc_supply_ramp (row vce_supply_ramp), which reaches at most 1.388 V (ff_hot, 100 ns ramp). With the feed resistor's drop, X sits at 1.125 V (ss_hot) to 1.307 V (ff_cold) while enabled.

Integration
-----------

LNA24 is stable where it is placed as long as its surroundings stay inside the ranges below. The core's ground vss and its four bypass returns leave the core at pins of their own and meet at the IP's ground, which is also where RFIN's and RFOUT's grounds and T1's primary return. The integrator joins that ground to the system ground with 20 pH or less, and feeds VCC through a lead of at most 1 nH (an ideal source is also covered). The coils sit below the core's bottom edge as ``make floorplan`` places them, each 30 um away, with the TopMetal2 leads of the lead table under Layout. A longer lead or another placement of a coil needs the coils to be tuned again.

The bench sp_integration of ``signoff/lna.toml`` runs S-parameters from 1 to 60 GHz at the 25 MHz steps of sp_hg, in both modes, for each case below, and then, with the supply lead replaced by a 1 H choke, the impedance at the VCC pin from 0.1 to 1 GHz with both RF ports terminated in 50 ohm:

.. list-table::
   :header-rows: 1

   * - case
     - what changes from nominal
   * - nominal
     - nothing: the drawn straps, the return straps and the leads, coil Q 12, ideal ground and supply
   * - tolerance
     - every strap, return strap and lead at 1.3 times its inductance, every coil's Q at 10.8
   * - ground5, ground10, ground20
     - 5, 10 and 20 pH between vsspin, where the core's ground pins meet, and the IP's ground
   * - supply100, supply300, supply1000
     - VCC fed through 0.1, 0.3 and 1 nH

mu does not fall monotonically with the ground connection, so three values of it are run. Below 1 GHz mu tends to 1 whatever the supply does, because the DC block and T1's grounded primary make both ports nearly lossless there, and the real part of the impedance at the VCC pin stands for it. Its rows, of the project's own, hold at every corner:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - mu_hg_integration
     - ``sp_integration.mu_hg_min``, the least mu from 1 to 60 GHz over the cases, high gain
     - above 1
   * - mu_lg_integration
     - ``sp_integration.mu_lg_min``, the same in low gain
     - above 1
   * - gain_hg_integration
     - ``sp_integration.gain_db``, S21 at 24.125 GHz in the worst case, high gain
     - at least 14 dB
   * - vcc_rmin_ohm
     - ``sp_integration.vcc_rmin_ohm``, the least real part at the VCC pin from 0.1 to 1 GHz, both modes
     - at least 0 ohm

Figures of each case at each corner, from the same clean-clone run (``make datasheet``, ``python3 -m lna.results integration --rst``):

.. include:: results_integration.rst

Every case keeps mu above 1 at every corner in both modes. The least mu over the cases is 1.0381 (ff_hot, both modes), at 1 GHz as in the nominal case, and the cases move it by less than 0.04: the supply leads raise it at 1 GHz, and the ground connection moves it by less than 0.001. The worst high gain is 14.21 dB at ss_hot in the tolerance case, 0.21 dB above the 14 dB floor and 1.02 dB below the nominal case there, and the 20 pH ground raises the gain by 0.05 to 0.21 dB. The least real part at the VCC pin is 10.9 ohm (ff_hot), near the feed resistor's 9.55 ohm. The planted fault supply_feed_rsil, which draws the feed resistor in rsil (about 0.44 ohm), takes mu_hg_integration to 0.83 at ff_cold, and the fault check of the same clean-clone run catches it.

Stage model
-----------

``lna/model.py`` describes each stage by a small-signal power gain, a noise factor, a compression curve and an input third-order intercept, and cascades the two stages. The first stage's gain is its available gain, the second stage's its transducer gain into 50 ohm with 30 fF. Signals are carried as normalised amplitudes, a = sqrt(2 P). The compression curve of each stage is a tanh limiter,

.. math::

   b(t) = b_\mathrm{sat} \tanh\left(\frac{a_1\, a(t)}{b_\mathrm{sat}}\right), \qquad a_1^2 = G,

whose fundamental falls 1 dB below the straight line at a_1 a = 0.7127 b_sat. The tanh's own third-order term, a_3 = -a_1^3 / (3 b_sat^2), would put every stage's IIP3 8.96 dB above its IP1dB, a ratio that the transistors do not keep. The tanh therefore sets compression only, and each stage's IIP3 comes from a two-tone run of that stage. The cascade takes:

- gain: the product of the stage gains, G = G_A1 G_T2;
- noise: Friis, F = F_1 + (F_2 - 1) / G_A1, with F_2 taken with the first stage's output impedance as its source;
- compression: the cascade of 1 dB points, 1 / P_1dB = 1 / P_1dB,1 + G_A1 / P_1dB,2, in watts referred to the input;
- IIP3: the cascade of intercepts, 1 / P_IIP3 = 1 / P_IIP3,1 + G_A1 / P_IIP3,2, in watts referred to the input, which adds both stages' products in phase (``model.iip3_dbm`` in high gain, ``model.iip3_lg_dbm`` in low gain).

Stage benches
~~~~~~~~~~~~~

The model's parameters come from the command bench ``model`` of ``signoff/lna.toml`` (``python3 -m lna.stages``), which writes its decks from the corner's header and the extracted netlist, runs them in its own folder and exits non-zero when a run fails or a figure cannot be formed. The extracted core is one flat cell that holds both HBTs, so a stage bench breaks the signal path where T2's primary meets Q1's collector (c1), and holds one stage alone:

- The input stage is driven from 50 ohm through T1. Its collector sees a network equal to the second stage's input impedance Zin2 at 24.125 GHz: a 3 nH choke from X, which carries the stack current, beside a DC-blocked resistor and reactance. Q2 stays biased and idle, its interstage fed from a network equal to the first stage's output impedance Zout1 with no signal.
- The second stage is driven through the interstage by an EMF behind a network equal to Zout1 of the mode. Q1 sits idle on the Zin2 network.

Every node of a stage deck has a DC path, so each operating point is a DC solution. A stand-in network whose reactance is capacitive is a resistor and one capacitor, and an inductive one is a 20 pF DC block, a resistor and an inductor. The bench fails on any run whose log shows a singular matrix that no gmin or source stepping then solves, a fallen-back or failed operating point, an aborted analysis or an error, and it removes each raw file before the run that writes it.

Zout1 (in each mode) and Zin2 come first from small-signal runs of each stage alone, by a current injected at c1 or into the primary. Each stage deck then runs its operating point (the DC bench), a .noise at 24.125 GHz and a transient staircase of six input levels, each held for 7 periods and measured over its last 3, at 0.5 ps steps. The hold was cut from 8 periods to keep CI within its CPU budget. The gain comes from the lowest level (-40 dBm available), b_sat from a least-squares fit of the levels compressed by 1.5 dB or less, so that the curve holds near the 1 dB point rather than deep in saturation. The power that the input stage delivers into the Zin2 network, divided by the mismatch factor 4 R_out1 R_in2 / |Zout1 + Zin2|^2, is its available output power. The same bench runs the whole amplifier's AC gain and noise figure at 24.125 GHz on the same netlist for the comparison (``model.amplifier_gain_db``, ``model.amplifier_nf_db``), and ``model.gain_err_db`` is the difference from the model's gain.

A two-tone deck of each stage, with the same networks, drives two tones of equal level at 24.125 GHz and 25.130 GHz (a spacing of 24.125/24 GHz). The tones settle for 7 periods of 24.125 GHz and are measured over the following beat period (0.995 ns) at 0.5 ps steps. The products at 2f1 - f2 and 2f2 - f1 each give an intercept (for y = a_1 x + a_3 x^3 the product at 2f1 - f2 is 3/4 a_3 x_1^2 x_2 and is read against the tone at f1), and the stage's IIP3 is their mean in dB, in available power per tone. Each stage is driven 12 to 28 dB below its own 1 dB point at tt:

.. list-table::
   :header-rows: 1

   * - stage
     - level per tone (dBm)
     - IIP3 at tt (dBm)
     - tanh's IIP3 at tt (dBm)
   * - input, high gain
     - -36
     - 1.55
     - 1.02
   * - second, high gain
     - -20
     - 5.61
     - 5.51
   * - input, low gain
     - -26
     - 9.64
     - 8.44
   * - second, low gain
     - -10
     - 7.69
     - 10.62

On the RF-strap core, before the returns, the stopper, the leads and the retune, the input stage in high gain read -8.48 dBm at -30 dBm per tone and -7.75 dBm at -42 dBm, where the products lie 68 dB under the tones and the lower and upper figures change places, so that level was not used. Over one beat period the input stage has settled (a run twice as long gives the same intercept within 0.02 dB), but the second stage still reads 0.2 dB lower than over the last beat of the longer run, which moves ``model.iip3_dbm`` by 0.04 dB at tt, to the low side. The figures are from ``signoff sim signoff/lna.toml model --corner tt`` and from single runs of the same decks at tt with the level or the length changed.

Stage parameters at each corner, from the model bench at the five corners (``signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold``), whose gains, noise figures and 1 dB points are those of the sign-off run:

.. include:: model_parameters.rst

On the landed core, before the redraw, the input stage limited the compression, not the output stage, and the figures of this paragraph are from that core. Its collector works into the low impedance of the interstage (Zin2 is about 8.5 + j15 ohm), so its current, not its voltage swing, runs out first. At -17.5 dBm of input at tt, near its own 1 dB point, the fundamental current into the Zin2 network is 6.2 mA peak, above the 4.5 mA stack current, while Q1's collector swings 0.10 V (the input_hg staircase of the model bench). The second stage's own input 1 dB point in high gain lies near -1 dBm of available input power (about 2 dBm at its output), and the cascade of 1 dB points puts the amplifier 1.5 dB below the input stage's own point at tt.

The model holds near the 1 dB point and below. It is memoryless and carries the fundamental alone between the stages, so AM-to-PM conversion, the bias shift of long drive and the harmonics that the interstage reflects are left out.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench also runs the whole amplifier from 50 ohm with the sources of ``benches/sweep.spice`` in both modes, each level held for 7 periods and measured over its last 3 like the stage staircases. High gain steps from -40 dBm to -23 dBm and then by 3 dB to -11 dBm, low gain from -40 dBm to -14 dBm and by 3 dB to -2 dBm, so that each staircase passes its 1 dB point at every corner, also under the planted fault reference_chain_tap. The input stage's staircases step by 3 or 4 dB and end at -6 dBm in high gain and 4 dBm in low gain, so that some of their levels compress by 0.5 dB at every corner. The steps of 3 dB keep the model bench within CI's CPU budget, and the 1 dB points are interpolated between levels 3 dB apart. The transistors' input 1 dB points (``model.ip1db_hg_tr_dbm``, ``model.ip1db_lg_tr_dbm``) are read off the staircase by ``lna/tone.py`` as in the power sweep, and the rows of the project's own hold the model to them:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ip1db_hg_agreement
     - ``model.ip1db_hg_err_db``, the model's input 1 dB point less the transistors', as a magnitude
     - at most 1 dB
   * - ip1db_lg_agreement
     - ``model.ip1db_lg_err_db``, the same in low gain
     - at most 1 dB
   * - gain_lg_model
     - ``model.gain_lg_err_db``, the model's low gain less the amplifier's AC gain, as a magnitude
     - at most 1 dB

Figures of the model bench at the five corners, from the model bench of the same clean-clone run of ``.ci/run`` (``build/signoff/lna/spec/model/CORNER/command.log``):

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``model.ip1db_hg_dbm``
     - dBm
     - -14.71
     - -13.45
     - -14.66
     - -14.22
     - -15.60
   * - ``model.ip1db_hg_tr_dbm``
     - dBm
     - -16.00
     - -14.56
     - -15.82
     - -16.02
     - -16.95
   * - ``model.ip1db_hg_err_db``
     - dB
     - 1.30
     - 1.11
     - 1.17
     - 1.79
     - 1.35
   * - ``model.ip1db_lg_dbm``
     - dBm
     - -3.21
     - -3.94
     - -4.23
     - -3.25
     - -3.21
   * - ``model.ip1db_lg_tr_dbm``
     - dBm
     - -4.01
     - -4.55
     - -4.62
     - -4.05
     - -3.80
   * - ``model.ip1db_lg_err_db``
     - dB
     - 0.80
     - 0.61
     - 0.39
     - 0.80
     - 0.59
   * - ``model.gain_lg_err_db``
     - dB
     - 0.191
     - 0.183
     - 0.242
     - 0.099
     - 0.170
   * - ``model.iip3_dbm``
     - dBm
     - -5.47
     - -4.20
     - -5.08
     - -5.70
     - -6.02
   * - ``model.iip3_lg_dbm``
     - dBm
     - 4.18
     - 3.58
     - 3.12
     - 4.53
     - 4.67

gain_lg_model (at most 0.24 dB) and ip1db_lg_agreement (0.38 to 0.79 dB) are met at every corner. ip1db_hg_agreement (1.09 to 1.79 dB) is missed at every corner and stands in ``signoff/pending``. The model's 1 dB point lies above the transistors' at every corner, so ip1db_hg and ip1db_lg are judged on the optimistic side. The transistors' own points keep wide margins all the same: -16.87 dBm at ff_cold in high gain against the -22 dBm limit, and -4.55 dBm at ss_cold in low gain against -16 dBm. These points come from 7-period steps that have not settled, so a steady tone compresses at a lower input level, and the model's excess over it is larger than ip1db_hg_err_db and ip1db_lg_err_db show.

model_gain (``model.gain_err_db``) compares G_A1 G_T2 with the amplifier's transducer gain, which two-port theory makes equal for any linear cascade, so it checks the bookkeeping of the stage benches rather than the model. On this core it reads 0.31 to 0.81 dB, so the stage split at c1 no longer closes that bookkeeping, and the cause has not been found (see the design failures). The compression rows are the ones that hold the model to the transistors.

On the landed core, before the redraw, the whole amplifier was also run with two tones on transistors at tt in high gain, -36 dBm per tone at the stage benches' frequencies and measured as they are (``make two-tone``, which runs ``benches/two_tone.spice`` and the model bench in one ``signoff sim`` run). Its IIP3 is -7.95 dBm (-8.59 dBm from the lower product, -7.31 dBm from the upper), against -9.12 dBm from the model. The tanh's fixed ratio gave -10.10 dBm for the same stages, 2.15 dB under the transistors. The model stayed 1.2 dB on the low side. Its cascade adds both stages' products in phase, the worst case, which the transistors need not reach. ``make two-tone`` was not rerun on the redrawn core.

Power sweep
-----------

The table and plot below were made on the landed core, before the redraw, and ``make sweep`` was not rerun since; the model bench's own staircases above stand for it on the redrawn core. ``make sweep`` runs the whole amplifier on the extracted core at tt in both modes over a staircase of input levels (``benches/sweep.spice``: -40 dBm, then 2 dB steps from -30 dBm in high gain and from -20 dBm in low gain, each held for 10 periods) and the model bench of the same run, and writes the table below and the plot with ``python3 -m lna.power_sweep``.

.. include:: sweep_table.rst

In high gain the model's gain stays within 0.2 dB of the transistors' up to -12 dBm and falls 0.7 dB below them at -10 dBm. In low gain it stays within 0.35 dB over the whole sweep. The model's cascade of 1 dB points lies 0.8 dB below the transistors' 1 dB point in high gain and 0.2 dB below in low gain, so at tt the compression rows are judged on the safe side. The model bench repeats the comparison at every corner with a shorter staircase (see Agreement with the transistors).

.. image:: figures/sweep_tt.png

Coils
-----

The coils were tuned on the extracted core with the drawn straps of ``design/straps.spice``, the return straps and the leads of ``design/leads.spice`` at tt, ss_hot and ff_cold in both modes, and checked over the cases of the integration bench. ``design/lna.spice`` gives beside each winding what it sets and its sensitivity at tt: the gain, S11 and noise figure at 24.125 GHz with that winding alone at 0.9 and 1.1 times its value, from copies of the sp_hg and noise_hg decks of ``signoff sim signoff/lna.toml`` on the extracted core. T1's secondary is the sharpest: 10 % either way moves the S11 minimum from 24.05 GHz to 24.98 and 23.2 GHz. That tuning had a 32 um gain-step switch, and the coils were kept when the switch became 44 um; the rows and the integration cases hold with them in the clean-clone run above. Every net between the core and a coil carries an estimated 15 fF. T2's primary is small because the 86 pH collector strap and a 17 pH lead lie in series with it, and its base winding is large because the 71 pH b2c strap and the stopper lie in series with its cold end.

.. list-table::
   :header-rows: 1

   * - coil
     - inductance
   * - T1 primary, secondary
     - 192 pH, 173.9 pH
   * - Le
     - 56 pH
   * - T2 primary, emitter secondary, base secondary
     - 149.6 pH, 84.7 pH, 287 pH
   * - Lc
     - 154.7 pH

Crossings
---------

.. include:: crossings_table.rst

No block stopped working and no row was missed at the crossings (``make crossings`` on this design).

Layout
------

The core is drawn by ``layout/lna_core.py``, a klayout.db script that ``make layout`` runs into ``build/gds/lna_core.gds``. IHP's PCells are placed at explicit coordinates and wired by explicit boxes and via arrays. The core measures 492 by 248.8 um, an area of 122,410 um2 (``lna_core.area_um2`` of ``signoff run signoff/lna_core.toml --only drc,lvs``). It passes the kit's DRC and an LVS match. Two of the kit's rules are also checked by ``make layout-rules`` (``layout/rules.py``), because the kit's deck, as the sign-off runs it, does not report them on a drawing of this core that breaks them: TM2.bR (5 um of space beside a TopMetal2 line wider than 5 um over a run of more than 50 um, the slits inside one sheet included) and LU.b (a substrate tie within 20 um of every part of an n+ active). ``.ci/run`` fails on any hit. TopMetal2 sheets whose bars run more than 50 um keep their bars 5 um apart, the e1l band stops 5 um under the c1 band, and the gain step's switch has a tie row of its own under it. Density fill is not drawn, and antenna rules are not run.

The RF devices sit along the bottom edge, grouped by the coil that each pin serves: CB1's two plates on the bottom row at the left edge with the gain step above them, Q1 with the e1l pin at its right, CE1's two plates side by side right of e1l, then T2's group, with CXg on the bottom row and CXv above it at the x pin, Q2 beside CXg and CB2 above Q2, and then the output group, with CDC at the c2 pin and the supply bypass above it. The VB2 diodes sit right above Q2, between Q2 and CB2 under the ret_x strap. The bias block fills the region above the RF devices from x = 60 um, with the mirror reference and its emitter chain at its lower-left corner. The damped bypass of X sits at the upper right, above the supply bypass, and the supply feed xrfeed stands upright at the right edge, between the vccin pin and the supply sheet.

.. list-table:: Pins of the drawn core (label x along the bottom edge unless stated)
   :header-rows: 1

   * - pin
     - layer
     - position (um)
     - coil
   * - vss
     - TopMetal2
     - 3.25, 82.75, 127.85, 259, 376.25, 436, 473.25 and 488
     -
   * - ret_b1
     - TopMetal2
     - 22.6 and 66.8
     -
   * - b1c
     - TopMetal2
     - 93
     - T1
   * - b1
     - TopMetal2
     - 120
     - T1
   * - e1
     - TopMetal2
     - 146.6
     - Le
   * - e1l
     - TopMetal2
     - 175.5
     - Le
   * - ret_e1
     - TopMetal2
     - 198.1 and 242.3
     -
   * - c1
     - TopMetal2
     - 270.5
     - T2
   * - x
     - TopMetal2
     - 284.5
     - T2
   * - b2c
     - TopMetal2
     - 312.1
     - T2
   * - b2
     - TopMetal2
     - 318.8
     - T2
   * - e2
     - TopMetal2
     - 339.5
     - T2
   * - ret_x
     - TopMetal2
     - 359.5
     -
   * - vcc
     - TopMetal2
     - 391
     - Lc
   * - c2
     - TopMetal2
     - 401
     - Lc
   * - ret_vcc
     - TopMetal2
     - 411.2
     -
   * - rfout
     - TopMetal2
     - 459.55
     -
   * - vccin
     - TopMetal2
     - right edge, y = 75
     -
   * - lowgain
     - Metal4
     - left edge, y = 87.7
     -
   * - vddl, iref, en
     - Metal2
     - 160, 190 and 220 on the top edge
     -

Each coil's pins are adjacent along the edge, so T1, Le, T2 and Lc can sit below the core side by side. The pins of T1 span 27 um, those of Le 28.9 um, those of T2 69 um and those of Lc 10 um. The returns and the vss pins lie outside every coil's span. ``make floorplan`` (``layout/floorplan.py``) draws the core with its pins and each coil's outline, a square spiral whose outer diameter comes from the modified Wheeler formula (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999) at the coil's largest winding, and it fails on interleaved pins or overlapping outlines.

.. image:: figures/floorplan.png

Each lead from a core pin to its coil is a straight TopMetal2 bar 6 um wide. A coil's terminals lie on the side of its outline that faces the core, spread evenly between points 6 um in from its corners, in the order of their pins along the edge. X feeds the primary and the emitter winding of T2, so it has two leads, joined only at the pin. ``make floorplan`` takes each lead's resistance from the sheet resistance of TopMetal2 at typical and its inductance from Grover's bar formula, as for the RF straps below, and writes them to ``design/leads.spice`` and to the table below. Each lead there is a subcircuit with ports ``pin`` and ``coil``, and its inductance is scaled by the parameter ``lead_l`` of the including deck. ``.ci/run`` fails when either committed file differs from what ``make floorplan`` writes.

.. include:: lead_table.rst

Q1's two halves sit side by side in one orientation, as do Q2's. The reference HBT sits about 100 um above Q1, and its chain of nine rppd units lies in one row in RE1's orientation. The nets that the dc benches probe inside the core (cr, er, ca, rb, cb, vd, vm, vb1 and vb2) are ports of the core, labelled on metal.

RF straps
~~~~~~~~~

Every strap that carries RF current is sized for that current. Each transistor pair's base bars are widened on Metal1 with two rows of Via1 along their whole length and joined on a sheet of Metal2 to Metal5 under the pair, which continues on the same four layers to a stack at the pin. The emitter straps go up through every via level to one TopMetal1 sheet over the pair. Q2's sheet runs straight down to the e2 pin. Q1's sheet meets a TopMetal2 pad of its full width at the bottom edge, with the e1 pin under the middle of the pair. The collector bars go up to TopMetal2 above the pair, and Q1's continues on a TopMetal2 band 24 um wide over CE1 to the c1 pin. Capacitor plates are reached through TopVia2 arrays over the whole plate. The gain step's coupling capacitor meets b1 on a TopMetal1 riser that rises 42 um from the pin's stack. CB1's and CE1's plates are turned so that their MINUS feeds point down to the bottom edge. The b1c pin, and the e1l pin with RE1 under it, reach the top plates on a TopMetal2 band over the plates (the e1l band 11.5 um tall, 5 um under the c1 band). The b2c pin reaches CB2 through the base stopper xrstop (rppd, w = 33 um, l = 0.5 um), which lies across the top of CB2 at the end of a TopMetal2 line 7 um wide that runs up between the CX column and CB2. Both of its heads are stacked to TopMetal2 over their full width, the plate-side head (net b2cc) drops onto CB2's plate and takes Q2's base feed xrb2, and the b2c strap counts that drop in series with the line from the pin.

No extraction here gives the resistance or inductance of a strap between a core pin and its device, because the extractor puts each port's node on a device terminal. ``layout/lna_core.py`` therefore enters each strap, as it draws it, into ``lna/straps.py``: the resistance from the kit's sheet and via values at typical (SG13G2 Process Specification, sections 2.13 and 2.14), and the inductance as Grover's partial inductance of each bar, less the mutual term of an antiparallel partner (the e1 and e1l straps). ``make layout`` writes them to ``design/straps.spice``, which ``design/lna.spice`` places between the extracted core and the coils, and to the table below. ``.ci/run`` fails when either committed file differs from what ``make layout`` writes.

.. include:: strap_table.rst

The straps' placement in ``design/lna.spice`` is exact, with two exceptions. The gain step meets b1 near the pin end of its strap and CDC meets c2 at the pin end of its strap in the drawing, but the extraction puts both on the device node, so the model places them on the device side of the b1 and c2 straps (9 pH and 34 pH). The gain step's riser (42 um of TopMetal1, 8 um wide) is in series with the gain step alone and is not modelled. The base straps count the base sheet under the pair as a third of its length, since the base current enters it evenly, and count the feed's four layers in parallel. Where a strap reaches plates at different distances (ret_vcc), it is counted to their mean distance. The b1c and e1l straps count the crossing between their two plates at half its length. Each CB1 and CE1 plate has a return pad of its own, and only one of the two parallel paths is counted. The x strap counts CXg and CXv as one bar of double width over half the distance between their plates.

The 4.5 mA emitter path, from Q1's emitters through the e1 and e1l straps to RE1 and its ground, adds about 0.3 ohm (0.11 ohm for e1, 0.08 ohm for e1l, and RE1's heads on a stack of their full width and on the bottom strip), which moves the stack current by about 0.7 %. The dc bench sees the e1 and e1l straps through ``design/straps.spice``.

Ground and returns
~~~~~~~~~~~~~~~~~~

The core's ground is vss. A strip of Metal1 to Metal3 with a substrate tie row runs along the whole bottom edge under the pins, and it leaves the core at eight vss pins, one at each end of the edge and the others in the gaps between the coil groups, each stacked up to TopMetal2. A ground plane of Metal2, in bars of at most 26 um with 3 um slits as the kit's slit rules ask, lies under CB1, CE1, the CX column, CB2 and the supply bypass and meets the strip. It stops short of CDC, the gain step and the two transistor pairs, whose nodes on those layers are not ground, and of RE1's top contact. Three risers of Metal2 and Metal3 join the plane to the bias block's ground rail. Every capacitor's guard ring, every substrate tie (the gain step's switch has a row of its own, 8.4 um wide, on its source drop), the rppd bulks, RE1's foot, the gain step's switch and the bias block return to vss.

The bypass returns are nets of their own and touch no vss metal. Each runs on TopMetal1 over Metal5 (and Metal4 where it is free) to a TopMetal2 pin on the bottom edge, crossing over the bottom strip and the plane:

.. list-table:: Bypass returns
   :header-rows: 1

   * - return
     - plates
     - path to the pin
   * - ret_b1
     - CB1a, CB1b
     - each plate's MINUS feed straight down to a pad under it, the two pads joined on TopMetal1
   * - ret_e1
     - CE1a, CE1b
     - each plate's MINUS feed straight down to a pad under it, the two pads joined on TopMetal1
   * - ret_x
     - CXg, CB2
     - a short Metal5 bridge between CXg and CB2, then over Q2 and down beside it
   * - ret_vcc
     - CVCCa to CVCCd
     - a strip 18 um wide between the two columns of the supply bypass, straight down beside CDC and under the c2 pin

The supply enters at vccin on the right edge. xrfeed (rppd, w = 40 um, l = 1.2 um) joins it to the supply sheet over the bypass plates, and each of its heads is stacked to TopMetal2 over its full 40 um. The bias block's supply rail, CXv's bottom plate and cdv's bottom plate join the supply sheet, and it reaches the vcc pin, where Lc returns.

The strap table gives each return from its plates to its pin and the ground strap vss from the strip to the vss pins. The ground current enters the strip all along its length and leaves at the nearest pin. The vss strap counts only the longest stretch between two pins (131 um, between 127.85 and 259), each half at a third of its length with the two halves in parallel, and leaves out the shorter stretches in parallel with it. CB2 and CXg share a bridge of about 10 um, so Q2's base-emitter loop closes inside the core. Q1's input loop closes through ret_b1 and ret_e1 outside the core, and CXg's and CE1's returns meet only outside the core.

.. image:: figures/layout.png

The picture is written by ``make layout-figure`` from the GDS; it hides the PCells' annotation text.

Figures
-------

.. image:: figures/sparameters_tt.png

.. image:: figures/stability_tt.png

.. image:: figures/noise_tt.png

.. image:: figures/sequence_tt.png

The plots are written by ``make figures`` (``python3 -m lna.figures``) from typical-corner runs of the extracted core: sp_hg, sp_lg and dc of ``signoff/lna.toml``, and noise_band (20 to 28 GHz) of ``benches/figures.toml``.
