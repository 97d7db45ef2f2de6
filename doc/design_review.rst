Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand at the worst corner. A second set of cases came later from a reading of the plan and the specification. Each case below has the fix that was built and the test or run that covers it. Where that run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The mirror's reference collector sits at two Vbe whatever the supply, 1.58 V at ff_cold and 1.63 V at ss_cold, above the 1.5 V Vce limit.
     - high
     - A diode-connected npn13G2 between the IREF node and the reference collector takes one Vbe off at every current. The rppd of the plan was tried first and failed during start-up (see the design failures).
     - ``dc.vce_max_v`` over every HBT, rows vce and vce_mismatch, at every corner.
   * - R2
     - With the stack off, X has no defined voltage. With VB2 up, X rises towards the supply; with VB2 down, X floats near ground and Q2 sees the whole supply.
     - high
     - VB2 is turned off with EN and held at X by a weak clamp, an always-on rppd divider holds X near VCC/2, and every bypass at X is split between GND and VCC. Q2's base bypass returns to ground and is balanced by an equal capacitor from VB2 to VCC.
     - The dc bench sequence (VCC ramp with EN low, EN before IREF, disabled), row vce.
   * - R3
     - A mirror ratio of 45 cannot come from emitter area. An IREF times R offset makes the stack current fall with temperature and its mismatch about 12 % sigma.
     - high
     - The ratio is set by emitter resistors: RE1 below Le with its RF bypass CE1, and a matching rppd in the reference emitter.
     - ``dc.istack_ma`` at every corner and under mismatch, rows gain_mismatch and vce_mismatch.
   * - R4
     - High-gain spread plus step spread exceeds the 4 dB window of the low-gain row.
     - high
     - High gain is held to 16 to 18 dB and the step to 11 +/- 0.5 dB at every corner.
     - Rows gain_hg and gain_lg at every corner, and ``make crossings`` at the crossings of the ranges.
   * - R5
     - At ff_cold the input compression point is -22.9 dBm before Q1's own compression.
     - medium
     - Constant stack current and high gain held to 18 dB or less.
     - Rows ip1db_hg and ip1db_lg (the stage model, which includes Q1's compression) at every corner, the power sweep at tt (``make sweep``) against the model, and the fault reference_chain_tap, which lowers the stack current and must miss ip1db_hg.
   * - R6
     - The helper HBT's current follows its current gain, so its collector drop cannot suit both ff_hot and ss_hot, and start-up is slow at ss_hot.
     - medium
     - A 100 uA rppd bleed on the large helper's emitter and a collector rppd sized for that current. A second, small helper drives the reference's base.
     - Rows startup (``dc.t_on_ns``) and vce at every corner.
   * - R7
     - t_on measured against the disabled end state is the whole enabled interval.
     - medium
     - The reference is the mean over a fixed window before LOWGAIN first toggles, and a current that never settles fails.
     - Tests in ``tests/test_measure_dc.py``: a known settling time, and a current that never settles.
   * - R8
     - Grounding X at 1 GHz would take about 300 pF.
     - medium
     - CX is a few pF for 24 GHz; a second bypass with an rppd in series damps the low-frequency loop, and RE1 with CE1 degenerates Q1.
     - Rows mu_hg and mu_lg from 1 GHz at every corner.
   * - R9
     - A tone transient that also settles the bias at 0.5 ps steps needs about 2 million steps.
     - medium
     - The tran bench starts from the operating point and runs 10,000 steps; slow events live in the dc bench.
     - The wall time printed by ``.ci/run``.
   * - R10
     - Turning the bias off needs the inverse of EN, and no supply was planned for an inverter.
     - medium
     - The IP has a VDDL pin for the sg13_lv inverter; switches on nodes near VCC are sg13_hv.
     - Disabled states of the dc bench at ss_cold (VDDL 1.08 V) and ff_hot (VDDL 1.32 V).

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With VCC up, IREF present, EN low and VDDL still at 0 V, the EN inverter has no supply and cannot turn the bias off.
     - high
     - Off is the default without VDDL: an sg13_hv pull-down, whose gate is pulled to VCC, holds the bias off until EN releases it.
     - The first state of the dc bench (VCC before VDDL, with IREF present), row vce.
   * - S2
     - The damped bypass at X, if returned to GND alone, defeats the split of CX during a fast VCC ramp.
     - high
     - The damped bypass is split between GND and VCC like CX. The fastest permitted VCC ramp is 100 ns, and the dc bench uses it.
     - The VCC ramp of the dc bench, row vce.
   * - S3
     - At constant stack current gm rises by 1.41 from 85 C to -20 C, which could use up the low-gain window.
     - medium
     - None. The temperature part is 1.4 dB, not 3 to 6 dB: sp_hg at tt gives 17.5 dB at -20 C and 16.1 dB at 85 C, because Le and the match take out most of the rise of gm. The low-gain mode stays at 5.6 dB (ss_hot) and 6.5 dB (ff_cold), inside its window. IREF stays a constant 100 uA, which keeps compression in the cold. The high-gain spread over corners (14.7 to 18.7 dB) comes mainly from the process corners and is open.
     - ``signoff sim signoff/lna.toml sp_hg --corner tt --at temp=-20`` and ``temp=85``; sp_hg and sp_lg at ss_hot and ff_cold. Rows gain_hg and gain_lg at every corner.

Drawn core
----------

These cases come from a reading of the drawn-core step against the landed netlists, benches and the sign-off command before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The dc benches probe seven nets inside the bias block, which the flat extracted core renames, so pdc, vce, startup and vce_mismatch would give no value.
     - high
     - Every probed net (cr, er, ca, rb, cb, vd, vm, and vb1 and vb2) is a port of its block and of lna_core, labelled on metal in the top cell, and the benches probe it at the top level.
     - ``signoff sim signoff/lna.toml dc`` on the extracted core at tt, ss_hot and ff_cold, and the rows pdc, vce, startup and vce_mismatch.
   * - L2
     - The planted bias fault patches the schematic, which no longer reaches ngspice once the rows simulate the extracted netlist.
     - high
     - The same slip is planted in ``layout/lna_core.py`` (the lower half of the X divider drawn up into the VCC rail) with build ``make layout``, and ``.ci/run`` builds the GDS before the sign-off.
     - The faults check of ``signoff/lna.toml`` (x_divider_to_vcc must fail spec:vce).
   * - L3
     - A 42 um cmim plate carries about 19 pH and resonates near 22 GHz, which a capacitance-only extraction never shows.
     - high
     - Every capacitor in an RF current path is cap_rfcmim in schematic and layout: CE1 and CB1 as two 30 um plates (near 37 GHz), each CX half and CB2 as one 36 um plate (near 30 GHz), CDC 28 um, the supply bypass four 30 um plates, the gain step's coupling 20 um. The straps from the e1, e1l and X pins carried 15 pH each in ``design/lna.spice``, since replaced by the drawn values (P3).
     - sp_hg and noise_hg at every corner on the extracted core, rows gain_hg, s11_hg, nf_hg, mu_hg and mu_lg.
   * - L4
     - Via resistance in the 4.5 mA emitter path moves the mirror ratio and no extracted check shows it.
     - medium
     - Via arrays and straps sized from the kit's values (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut, Metal1 0.11 and TopMetal2 0.011 ohm a square). The estimate beside the drawing code is 0.29 ohm for the whole path, about 0.7 % of the stack current.
     - The estimate in ``layout/lna_core.py`` and the datasheet. No simulated row covers it, because only capacitance is extracted.
   * - L5
     - Wire loads inside the core's hierarchy make LVS fail, because the sign-off reads cparasitic as an ideal element.
     - medium
     - All 31 wire loads inside the core are gone. The five on the core's pin nets moved to ``design/lna.spice``, and the loads between the core and the coils stay there.
     - lvs of ``signoff/lna_core.toml``.

Review of the signed-off core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The capacitance-only sign-off hides the RF straps' resistance. The landed core extracted with wire resistance lost 1.2 to 1.6 dB of gain at every corner (13.44 dB at ss_hot) and added 0.5 dB of NF, and even that extraction puts each port's node on a device terminal, so the strap between a pin and its device carries no resistance.
     - high
     - The straps are redrawn for RF current (P2, P3). Each strap between a core pin and its device gets its resistance and inductance from the drawn dimensions (``lna/straps.py``), written by ``make layout`` into ``design/straps.spice``, which ``design/lna.spice`` places between the core and the coils. ``signoff/lna_rc.toml`` runs sp_hg and noise_hg on the RC extraction with rows of its own. The specification's rows stay on the capacitance-only extraction.
     - Rows gain_hg_rc, nf_hg_rc, s11_hg_rc and mu_hg_rc at every corner; ``.ci/run`` fails when the committed strap files differ from what ``make layout`` writes; the planted fault base_feed_thin (spec:nf_hg_rc).
   * - P2
     - Q1's base was fed by the PCell's 0.24 um Metal1 base bar (about 9 ohm), sized for 18 uA of DC base current; 10 ohm there cost 3.4 dB of gain and 2.2 dB of NF at tt. Q2's base was drawn alike.
     - high
     - Every RF strap is sized for its RF current: each base bar is widened on Metal1 with two rows of Via1 along its whole length and joined on a sheet of Metal2 to Metal5 under the pair, which runs to a stack at the pin; the emitter straps go up through every via level to one TopMetal1 sheet down to the pin; the collector bars go up to TopMetal2. The base straps come out at 0.25 ohm (b1) and 0.39 ohm (b2).
     - The strap table (``doc/strap_table.rst``), the rows that simulate ``design/straps.spice``, and the fault base_feed_thin, which draws the feed as one 0.24 um bar again.
   * - P3
     - The straps from the e1, e1l and X pins were 15 pH guesses, more than half of Q1's degeneration, and CE1's upper plate was reached only at the far end of the e1l strap (about 47 pH against 12 pH for the lower plate).
     - high
     - CE1's two plates sit mirrored on either side of the e1l pin, their feeds meeting the pin's strap and their returns on their far sides. Every strap's inductance comes from Grover's partial inductance of its bars, less the mutual term of an antiparallel partner (e1 against e1l), from the dimensions that ``layout/lna_core.py`` draws. The X pin sits between the two CX plates, because its strap is common to Q1's collector loop and Q2's emitter loop.
     - Known-answer tests in ``tests/test_straps.py`` (a bar against the exact formula of Hoer and Love, a via stack, swapped or doubled terms). Rows gain_hg_tolerance and mu_hg_tolerance with every strap at 1.3 times its value and every coil's Q at 10.8, on the RC extraction at every corner.
   * - P4
     - Q2's input loop closed through the ground bus between CB2's and CXg's returns, about 190 pH over 221 um; a quarter of it took mu at tt to 0.985 at 60 GHz. The extracted netlist has one ideal ground, so no row saw it.
     - high
     - CB2 sits beside CXg, mirrored, and both bottom-plate feeds meet one Metal5 strip 17 um long, stacked down to the ground of the row. The RF row has a ground mesh on Metal1 to Metal3: a strip with a substrate tie row under the pins, every cap's guard ring, and a strip at each bypass return, also joined to the bias block's ground rail.
     - The ground-path estimates in the datasheet, and mu on the tolerance bench (mu_hg_tolerance).
   * - P5
     - The coil pins interleaved along the bottom edge, so T1, Le, T2 and Lc could not be drawn beside the core without crossing.
     - medium
     - The pins run b1c, b1 (T1), e1, e1l (Le), c1, x, b2c, b2, e2 (T2), vcc, c2 (Lc) along the bottom edge; rfout sits at the right end of that edge and lowgain on the left edge.
     - ``make floorplan`` (``layout/floorplan.py``), which fails on interleaved pins or overlapping coil outlines and draws ``doc/figures/floorplan.png``; its checks are tested in ``tests/test_floorplan.py``.
   * - P6
     - In the four stage decks the block capacitor of each stand-in network leaves idle1, idle2, src1 or src2 between two capacitors. The DC solution fails, ngspice falls back to a transient operating point and exits 0, and the deck runner checks only the exit code and can read an old raw file in a reused folder.
     - medium
     - A capacitive stand-in network is a resistor and one capacitor, and an inductive one keeps its block capacitor with the inductor as the DC path. The runner removes each raw file of a deck before its run, checks that each is written, and fails on a log that shows a singular matrix that no gmin or source stepping then solves, failed source stepping, a transient operating point, an aborted analysis, a time step too small or an error.
     - ``tests/test_stages.py``: every deck of the model bench has a DC path from each node, the floating-node deck of ``tests/cases/stages`` is refused, each failure line of ngspice's log is refused at exit 0, and a stale raw file is removed before a run. The model bench at the five corners.
   * - P7
     - model_gain compares G_A1 G_T2 with the amplifier's G_T, which two-port theory makes equal for any linear cascade. The compression rows that rest on the model are held to the transistors only by ``make sweep`` at tt, outside CI, where the model lies 0.8 dB below them in high gain, and no row judges the low-gain agreement. The model's IIP3 is its IP1dB plus 8.96 dB in every stage, a ratio that the tanh fixes.
     - medium
     - The model bench runs the whole amplifier's staircase in both modes at each corner and prints the transistors' input 1 dB points beside the model's. Rows ip1db_hg_agreement, ip1db_lg_agreement and gain_lg_model hold the differences within 1 dB. Each stage's IIP3 comes from a two-tone run of that stage, and the model's IIP3 from the cascade of the stage intercepts.
     - Rows ip1db_hg_agreement, ip1db_lg_agreement and gain_lg_model at every corner. A pure cubic through the IM3 measurement in ``tests/test_measure_tone.py`` and ``tests/test_measure_cli.py``, and the intercept cascade against cubic stages in ``tests/test_model.py``. ``make two-tone`` for the whole amplifier at tt.

Review of the RF-strap core
---------------------------

These cases come from runs on copies of the signed-off RF-strap core with one element added at a time, S-parameters from 1 to 60 GHz in high gain. Q5 and Q7 are not built yet and stand in ``signoff/pending`` (keys ``design_review_Q5`` and ``design_review_Q7``, with the rows ip1db_hg_agreement and ip1db_lg_agreement).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - ngspice reads the node name gnd as node 0 inside every subcircuit, so the core's ground, the coils' returns and the ports' ground were one ideal node. An inductor between the core's gnd terminal and the outside ground moved no figure. With the core's ground renamed in a copy, 5 pH between it and the ports' ground gave mu 0.998 at 54 GHz and 20 pH gave mu 0.32 at 12.6 GHz (ff_cold).
     - high
     - The core's ground is the net vss in every block file, in the layout labels and in the extraction. In ``design/lna.spice`` the vss strap and the return straps meet at node vsspin outside the core, and vsspin joins the IP's ground pin through the integrator's connection (parameter ``ground_l``). Only the IP's own ground pin, where the ports and coils return, stays node 0.
     - ``tests/test_ground_node.py`` (a gnd port is node 0, a vss port is not). The ground5, ground10 and ground20 cases of sp_integration in rows mu_hg_integration, mu_lg_integration and gain_hg_integration at every corner; 20 pH moves the high gain at ff_cold from 18.77 to 19.04 dB.
   * - Q2
     - The X strap is common to Q1's collector loop and Q2's emitter loop, and the lead from the X pin to T2 was in no netlist. 10 pH of X lead gave mu 0.975 at 53 GHz and 20 pH 0.942 (ff_cold). 3 to 10 ohm in series with Q2's base left mu at 0.956 to 0.983.
     - high
     - Every lead from a core pin to its coil comes from the floorplan with its R and L. The X pin feeds T2's primary and its emitter winding by one lead each (15.9 and 18.1 pH), joined only at the pin, so that only the X strap (6.4 pH) is common to both stages. A base stopper of about 6 ohm (xrstop) sits at the cold end of Q2's base winding, and the coils are retuned with the leads in place.
     - The tolerance case of sp_integration (every strap, return strap and lead at 1.3 times, coil Q 10.8) in the integration rows at every corner. ``tests/test_floorplan.py`` checks that every winding reaches its pin through a lead.
   * - Q3
     - With VCC fed through 100 pH, |S22| reached 2.61 at 5.9 GHz and mu 0.36, and through 300 pH |S22| 2.30 at 3.5 GHz (ff_cold). The core's supply bypass resonated with the supply lead.
     - high
     - A supply feed xrfeed (rppd, 40 by 1.2 um, 9.55 ohm) between the core's supply pin vccin and the bypassed bus damps the resonance. It drops about 50 mV at the stack and bias current, and the dc bench at the five corners gives a highest Vce of 1.454 V (ff_hot) and VX of 1.125 to 1.307 V over the corners.
     - The supply100, supply300 and supply1000 cases of sp_integration in the integration rows at every corner, and the planted fault supply_feed_rsil (xrfeed drawn in rsil, about 0.44 ohm), which must fail mu_hg_integration. The vce row at every corner.
   * - Q4
     - T2's five pins ran across 209 um for a coil of 48 um, so its leads (about 100 um and 80 pH each) were comparable to the windings they feed and were in no netlist.
     - medium
     - The pins are regrouped by coil, with the returns and the vss pins between the groups. T2's five pins lie within 69 um, and every lead is 31 to 35 um long and 15.5 to 18.1 pH. ``make floorplan`` writes the leads to ``design/leads.spice`` and ``doc/lead_table.rst``.
     - ``.ci/run`` fails when the committed lead files differ from what ``make floorplan`` writes; ``tests/test_floorplan.py``.
   * - Q5
     - Inside the straps the collector swing is larger than at the pins: at ff_hot in high gain Q1's peak Vce at its own terminals is 1.86 V at -10 dBm and 3.21 V at 0 dBm.
     - medium
     - Not built yet. An overdrive bench reading the device-side nodes, and an absolute maximum input where every HBT stays within 1.6 V.
     - Pending (``design_review_Q5``).
   * - Q6
     - The clean-clone CI run took 1962 s and 198.6 CPU-minutes on 8 cores, over the aim of 30 minutes and 160 CPU-minutes. The dc benches ran at steps of 1 ns.
     - medium
     - The dc benches take steps of up to 10 ns with a breakpoint grid of 2 ns for the 100 ns after IREF returns. Every bench without a noise analysis solves with KLU, which runs an S-parameter sweep of the extracted amplifier in about 2 s of CPU time instead of 13 s and a dc run in about 7 s instead of 32 to 48 s, with the same figures to at least six digits at tt. The model bench's decks keep the default solver, because their operating points did not converge with KLU. The model bench runs four decks at once and its staircases step by 3 dB around the 1 dB points, which a first clean-clone run of this design (2157 s, 164.4 CPU-minutes) showed to be needed.
     - The wall and CPU times that ``.ci/run`` prints; the README gives those of the clean-clone run.
   * - Q7
     - The model's high-gain input 1 dB point lies above the transistors' staircase at every corner, and a tanh fixes the shape of its knee.
     - medium
     - Not built yet. On the core with its returns and leads the agreement is worse in both modes (see the design failures).
     - Pending (``design_review_Q7``, ip1db_hg_agreement and ip1db_lg_agreement).

Review of stability in place and the patch's states
---------------------------------------------------

These cases come from a reading of the plan for stability in place and for the patch's states against the landed netlists and the last CI run. V1 to V3 belong to the states of a duty-cycled radar and are not built yet; each stands in ``signoff/pending`` (keys ``design_review_V1`` to ``design_review_V3``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - While disabled the VB2 string hangs on X and draws about 0.9 uA at ff_hot, so a 1 uA disabled current cannot hold X near half the supply.
     - high
     - Not built yet. The string's foot opens while disabled and a divider of 5 Mohm or more holds X.
     - Pending (``design_review_V1``).
   * - V2
     - With IREF lost while enabled, the large helper's base is open and its Vce reaches 1.63 to 1.82 V.
     - high
     - Not built yet. The sense clamps the helper rail to ground through an hv nmos, with a threshold below the voltage that an arriving IREF gives.
     - Pending (``design_review_V2`` and vce_iref_loss).
   * - V3
     - Q1's swing grows nearly in proportion to the input, so 1.6 V is reached near -14 dBm in high gain at ff_hot.
     - high
     - Not built yet. The absolute maximum input is what the transistors hold, at least -14 dBm in high gain and -4 dBm in low gain.
     - Pending (``design_review_V3``).
   * - V4
     - One ground strap from the core to the IP's ground misses the inner loops: a trial with 35 pH at the CXg and CB2 returns took mu at ff_cold to 0.979 in high gain, and every return inside the core was one extracted node.
     - high
     - Each bypass return is a net and a pin of its own: ret_b1 (CB1), ret_e1 (CE1), ret_x (CXg with CB2) and ret_vcc (the supply bypass), each with a strap from the drawing (0.78, 0.78, 32.7 and 33.1 pH), and the returns and the vss strap meet only at vsspin outside the core. Substrate ties stay on vss, and LVS sees one substrate net.
     - The tolerance case of sp_integration, which scales every return strap with the straps, in the integration rows at every corner; the LVS match of ``signoff/lna_core.toml``.
   * - V5
     - From 1 GHz down, mu tends to 1 whatever the supply does, because the DC block and T1's grounded primary make both ports nearly lossless there, so mu cannot see the supply loop below 1 GHz.
     - medium
     - sp_integration also gives the impedance at the VCC pin from 0.1 to 1 GHz with both RF ports terminated, and the row vcc_rmin_ohm holds its real part at 0 ohm or more.
     - Row vcc_rmin_ohm at every corner (least 10.9 ohm, ff_hot, in the run of ``signoff sim signoff/lna.toml sp_integration`` at the five corners on this design).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - VCC ramping in 100 or 150 ns with VDDL, EN and IREF present put the small helper at up to 2.30 V.
     - high
     - The reference dump's capacitor returns to ground (30 ns).
     - Row vce_vcc_ramp at every corner.
   * - L2
     - At VDDL 1.08 V the switch's on-resistance rose and the low gain reached 8.60 dB.
     - medium
     - Switch widened from 32 to 44 um.
     - Row gain_lg_vddl at every corner.
   * - L3
     - The datasheet called the amplifier off without VDDL, and gave unsettled staircase points as the transistors' 1 dB points.
     - low
     - Documents corrected.
     - A run with VDDL at 0 V and EN high.
   * - L4
     - VCC and VDDL ramping together in 100 or 150 ns, with EN from a buffer on VDDL, put Q2 at up to 1.72 V, because the mirror started before VB2 was up.
     - high
     - A second switch on sg, the X sink's delayed enable, in series with the enable switch, so d falls and the dump releases the mirror after VB2 in every order of the supplies and EN.
     - Row vce_supply_ramp at every corner.
