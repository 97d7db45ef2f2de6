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

The helpers' collectors hung on resistors to VCC. With no current, during the supply ramp and while IREF was late, each sat at VCC with its emitter at ground. The helpers' supply is now a rail that is up only while EN is high and the reference current is present. The small helper's collector resistor returns to the large helper's collector, which collapses whenever VB1 is pulled down.

Reference at two Vbe during start-up
------------------------------------

With an rppd between the IREF node and the reference collector, the reference passed through about 2 Vbe (1.6 V at cold, 1.77 V in the dc bench) while its current was still small at IREF arrival and at the EN edge. A slower start does not help, because the rppd drops nothing at small current. A diode-connected npn13G2 replaces the rppd and takes one Vbe off at every current, so the reference sits at 0.7 to 1.07 V.

Q2 lifting X while IREF is late
-------------------------------

With VB2 following EN alone and the stack off, Q2 lifted X to VB2 less one Vbe at a few microamperes, about 1.6 V at ff_hot. X now sits near VCC/2 + 0.03 V when enabled, and a 200 uA sink at X, switched with VB2, keeps Q2 conducting while Q1 is off, so X rises by only about Vt ln(23). At first, with a 100 uA sink and VX near VCC/2 + 0.1 V, Q1 still reached 1.49 to 1.53 V at the ff corners in that state. VX was moved down, the sink raised to 200 uA, and the VB2 string raised to 200 uA, which halves its source resistance so that Q2's base current moves VX less between the beta corners.

Stack overshoot at the enable edges
-----------------------------------

Q1 turned on in about 6 ns while Q2's base, bypassed to X through 2.7 pF behind 1 kohm, followed X down. X carries about 16 pF, so the 4.5 mA imbalance pulled it to 0.66 V and Q2 saw 1.86 V. At EN fall the opposite happened and Q1 saw up to 1.8 V. Q2's base bypass now returns to ground, so Q2 acts as a stiff follower at any edge. Three enable nodes order the edges: VB2 and the sink come on at once and go off about 60 ns after EN falls, the helper rail drops at once, and the reference dump follows about 80 ns later, so the mirror starts after VB2 is up and collapses after the rail has dropped.

Sink pulling X down before VB2
------------------------------

With the sink switched together with VB2, Q2 saw 1.47 V at EN rise, because the sink pulled X down before VB2 had risen. The sink's gate now comes on about 15 ns after VB2 through an RC and goes off at once.

X low during a fast supply ramp
-------------------------------

While off, the VB2 clamp hangs Q2's 2.7 pF base bypass to ground on X, so X ramped at 0.43 of VCC and Q2 saw 1.48 V at ff. A 2.7 pF capacitor from VB2 to VCC balances it. The clamp itself is weak (a few uA), because at full strength it dumped VB2's bypass charge into X when VB2 switched off and Q1 saw 1.49 V.

IREF lost while enabled (open)
------------------------------

When IREF is removed for 300 ns while EN is high (bench dc_iref_loss), the reference keeps sinking about 100 uA from the IREF node, so the helpers cut off within about 1 ns while VB1 lags by about 26 ns behind its bleed and the 2.65 pF base bypass. The large helper's collector follows the rail, and with its base left open it settles near its open-base breakdown: 1.72 V at tt and 1.88 V at ff_hot on the schematic (1.65 V and 1.83 V on the extracted core) against the 1.5 V limit. Three fixes were tried with the dc_iref_loss state at tt:

1. A 1 Mohm pull-down on the IREF node removed the self-biased state, but the node then collapsed with the rail still up, and both helpers reached 2.44 V.
2. A higher turn-off threshold for the rail (a diode-connected npn13G2 below the rail's gate switch, or its gate moved to rb or VB1) stopped the bias from starting: with the rail off, IREF flows only into the helpers' bases and the IREF node sticks at 1.43 V.
3. The rail's gate on rb, a 4 pF capacitor on the IREF node and an hv switch that hangs the helpers' collectors on X while the rail is off passed the loss itself (helper B 1.28 V, helper A 1.01 V), but put Q2 at 1.81 V in the off states and helper A at 1.40 V with EN high and no IREF.

The case stays open in ``signoff/pending`` with its figure, and the datasheet requires IREF to be present whenever EN is high.

TopMetal2 too wide over the capacitor plates
--------------------------------------------

The first drawing covered each group of capacitor plates with one TopMetal2 sheet up to 86 um wide, and the kit's DRC asks for slits in TopMetal2 wider than 30 um (Slt.c.TM2). Each plate now has its own pad of at most 30 um, and the pads of one net are joined by 10 um bars.

Via arrays past the end of the ground bus
-----------------------------------------

The Via2 arrays along the ground bus were drawn in 40 um steps to x = 679, past the 665 um bus, which left 464 vias without Metal2 and Metal3 enclosure (M3.c1, V2.c1). The steps now end inside the bus.

b2c shorted to ground
---------------------

The Metal1 of the stack that brings b2c down to the base feed rb2 touched the guard ring of CB2, which is the substrate tie, so LVS found b2c shorted to gnd. The stack was pulled 0.5 um away from the ring.

pSD spacing at the VB2 divider
------------------------------

The bottom resistor of the VB2 divider, drawn beside the second diode, left 0.29 um between its pSD and the diode's ring (pSD.b, 0.31 um). It was moved 1.3 um to the right.

Low gain near its upper limit
-----------------------------

After the first tuning on the extracted core the low-gain mode reached 7.67 dB at ff_cold, inside the 8 dB limit but above the 7.5 dB aimed for, because the low-gain figure barely moves with the corners while the high-gain figure does. The gain step's shunt rppd was widened from 30 to 36 um (about 8.7 to 7.2 ohm), which lowers low gain by about 0.3 dB at every corner. It is now 6.47 to 7.49 dB.

Transformer pins spread across the core
---------------------------------------

The first floorplan placed the VB2 diodes in the bias region, which fixed Q2 250 um to the right of Q1 under them. CX then sat in the right column, 170 um of TopMetal2 away from the X pin (about 150 pH, 24 ohm at 24 GHz in series with the bypass), and the pins of T2 spread over 470 um. The VB2 diodes were moved beside Q2 in the RF row, each CX half became one 36 um plate on either side of the X pin, and CB2 one 36 um plate beside Q2. The pins of T2 now lie between 186 and 520 um, with X between its two plates.

Gain lost after extraction
--------------------------

With the coils tuned on the schematic, the extracted core gave 14.2 dB at tt and 11.8 dB at ss_hot, S11 of -5.3 dB at tt, and the S21 peak moved from 22.7 to 19.5 GHz (``signoff sim signoff/lna.toml sp_hg --corner tt,ss_hot,ff_cold`` on the extracted core). The extracted wiring adds 26 to 35 fF to each RF node (b1, e1, c1, e2, c2). Removing each node's extracted capacitance in turn showed b1 as the main loss: its TopMetal1 strap to the gain step ran under the c1 pin (5.1 fF from base to collector) and its 12 by 10 um via stack added about 8 fF to ground. With the c1 and b1 pins swapped and the base stack cut to 3 by 3 um (it carries 18 uA), b1 has 0.5 fF to c1 and the gain at the old coil values rose from 14.2 to 15.4 dB at tt. The coils were then tuned again on the extracted core, see the datasheet for the values and the figures.

Stage fit pulled by deep compression
------------------------------------

The first stage fit took every level of its staircase, up to 3.6 dB of compression. The second stage compresses softly from low levels, which a tanh limiter cannot follow over that range, and its fitted 1 dB point came out 2.1 dB above the one read off its own points (model bench at tt, with the staircase levels of that time). Only levels compressed by 1.5 dB or less now enter the fit, and the staircases were moved so that four to six of their six levels fall there at every corner. In the sign-off run the fitted 1 dB points lie within 1.0 dB of the ones read off the stage points (0.97 dB for the input stage in low gain at ff_cold), wherever a staircase reaches 1 dB of compression.

Transient step too coarse for the stage gains
---------------------------------------------

With 1 ps steps the input stage's transient gain at -40 dBm read 0.09 dB under the same run at 0.5 ps. The 1 ps run saved little, because the error control took smaller steps on its own through most periods (6234 time points against 9505, 97 s of CPU). The stage benches and the power sweep keep 0.5 ps.

Noise vectors lost after a save
-------------------------------

In the model bench's first decks the .noise came after a ``save`` of node voltages, which also restricts ngspice's noise vectors, so ``write`` found no ``inoise_spectrum`` and the parameter step stopped on the missing raw file. Each deck now runs its .noise before the first ``save``.

Model bench stopped by the planted fault
----------------------------------------

Under the fault reference_chain_tap (stack current about 2.6 mA) the input stage at ff_cold was already compressed by 1.0 dB at the second level of its staircase, so fewer than three levels lay within the fit's limit and the model bench stopped at that corner instead of giving a figure. A figure that cannot be formed fails the row as an error, not as a miss, so the fault did not count as caught. The high-gain staircase now starts lower (-26 dBm after -40 dBm), and a stage that compresses early keeps its three lowest levels in the fit. The fault now gives -24.8 dBm at ff_cold (``signoff sim signoff/lna.toml model --corner ff_cold`` on the patched drawing).

Layout builds that break each other
-----------------------------------

A clean-clone CI run failed in the faults step: the build of reference_chain_tap (``make layout`` in the fault's copy) stopped with ``FileNotFoundError: '/tmp/via_stack_code_pre.py'``. While it loads, the kit's pcell library writes each preprocessed module to a fixed name in the temp folder, loads it and deletes it, and sign-off builds the two faults' layouts side by side, so one build deleted the other's file. Eight copies of the project running ``make layout`` at once, five rounds, gave 6 failures in 40 builds. ``make layout`` now gives klayout a temp folder of its own; the same test gave no failure in 48 builds, and the drawn core is unchanged (klayout's LayoutDiff finds no difference).

The stage decks' operating point
--------------------------------

Each network that stands for the missing stage in the four stage decks was a 20 pF DC block, a resistor and a reactance in series. Where the reactance was a capacitor, the nodes on either side of the resistor (idle1 and idle2 in the input-stage decks, src1 and src2 in the second-stage decks) had no DC path. ngspice found the matrix singular, gmin stepping and source stepping failed, and it fell back to a transient operating point and exited 0. The deck runner looked only at the exit code and left old raw files in place, so a failed write in a reused folder would have been read from an earlier run. A capacitive network is now a resistor and one capacitor, which blocks DC without a second capacitor, and an inductive one keeps its block capacitor with the inductor as the DC path. The runner removes each raw file that a deck writes before the run, checks that every one was written, and fails on a log that shows a singular matrix that no gmin or source stepping then solves, failed source stepping, a transient operating point, an aborted analysis, a time step too small or an error. The transient operating point had reached the same bias, so no stage gain, noise figure or 1 dB point at tt moved by more than 0.002 dB (``signoff sim signoff/lna.toml model --corner tt`` before and after).

Base fed through the PCell's base bar
-------------------------------------

The first drawn core joined Q1's base only through the npn13G2 PCell's 0.24 um Metal1 base bar, extended by 20 um to a 3 um stack with one TopVia2 cut. The strap was sized for the 18 uA of DC base current, but the base carries milliamperes at 24 GHz, and at about 9 ohm it sat in series with the source. Neither extraction showed it, because the port's node lands on the device terminal. With 10 ohm placed between the b1 pin and the core, the landed netlist gave 13.48 dB of gain and 5.36 dB of NF at tt. Each base bar is now widened on Metal1 with two rows of Via1 along its length, joined on a sheet of Metal2 to Metal5, and fed to the pin's stack on the same four layers. The strap is 0.25 ohm (``doc/strap_table.rst``), and the planted fault base_feed_thin draws the feed thin again.

CE1 reached from one end
------------------------

CE1's two plates were stacked, and the upper one was reached only at the far end of the e1l strap and returned to ground down a long channel: about 47 pH in that loop against 12 pH for the lower plate, from the bar formula with its mutual terms. The emitter straps were also taken as 15 pH guesses, more than half of Q1's degeneration. CE1's plates now sit mirrored on either side of the e1l pin, with their feeds at the pin's strap and their returns on their far sides, and every strap's inductance comes from the drawing.

Q2's input loop through the ground bus
--------------------------------------

CB2's and CXg's bottom plates returned to the ground bus along the bottom edge 221 um apart, about 190 pH, which sat in Q2's base-emitter loop. A quarter of it in a trial netlist took mu at tt to 0.985 at 60 GHz. The extracted netlist has one ideal ground, so no row saw it. CB2 now sits beside CXg, and both feeds meet one Metal5 strip.

Landed coils on the redrawn core
--------------------------------

With the coils of the landed core, the redrawn core gave mu of -1.25 near 18.5 GHz at every corner and S11 above 0 dB from 15 to 21 GHz in high gain (``signoff sim signoff/lna.toml sp_hg`` at the five corners). The collector strap c1, 120 um of TopMetal2 over CE1 (89 pH), now sits in series with T2's primary, which made Q1's collector load inductive below the band, as in the first failure above. The emitter path had also dropped from the guessed 30 pH of straps to the 9 pH drawn. The coils were tuned again on the redrawn core: T2's primary came down, and Le went up.

X strap common to two loops
---------------------------

After the first retune, mu fell to 0.96 to 0.99 between 45 and 54 GHz at tt and ff_cold in both modes. The X pin sat at the left end of the sheet over the two CX plates, and its strap (22.7 pH) carried both Q1's collector current and Q2's emitter current, so it coupled the two stages. At one fifth of its value in a trial deck, mu rose above 1 again. The X pin now sits between the two plates and is 16 um wide, which brings the strap to 4.5 pH.

A solved operating point refused
--------------------------------

On the redrawn core the whole-amplifier staircases of the model bench at ss_hot, ff_hot and ff_cold began with ngspice's warning of a singular matrix at a node between two segments of a bias resistor, and dynamic gmin stepping then completed the operating point. The deck runner refused every log with a singular matrix, so the model bench gave no figure at those corners (``signoff sim signoff/lna.toml model`` at the five corners). A singular matrix now fails a deck only when no gmin or source stepping completes after it, which still refuses the floating node of ``tests/cases/stages``.

Model optimistic in high gain at ff_hot
---------------------------------------

On the redrawn core the model's input 1 dB point in high gain lies above the transistors' own staircase by 1.09 dB at ff_hot, past the 1 dB of the row ip1db_hg_agreement (model bench at the five corners with the staircases of that time). The input stage had become more linear, and at ss_hot its staircase no longer reached 0.5 dB of compression. Two changes were tried. The low-gain input staircase was moved up to -3 dBm, which brought the low-gain error at tt from 1.05 to 0.79 dB and left high gain unchanged. The high-gain input staircase was moved up to -12 dBm and the whole amplifier's to -12 dBm, which gave the stage fit compressed levels at every corner and brought the error at ff_hot to 1.05 dB (clean-clone CI). With the staircases then held 7 periods instead of 8, to keep CI within its CPU budget, it is 1.08 dB. The row stands in ``signoff/pending``. At every corner the model's point now lies above the transistors', 0.16 to 0.80 dB at the other corners, so the compression rows are judged on the optimistic side; the transistors' own points keep 3.8 dB of margin in high gain and 8.6 dB in low gain.

Reference chain fault no longer caught
--------------------------------------

The planted fault reference_chain_tap, which tapped the reference chain after four of its nine units (about 2.6 mA of stack current), gave an input 1 dB point of -16.7 to -21.1 dBm on the redrawn core, all inside the -22 dBm limit, because the input stage is now more linear (clean-clone CI). Tapped after the second unit (1.9 mA) it gave -22.06 dBm at ff_cold, too close to the limit to count on. The fault now taps the chain after the first unit, 1.6 mA at tt, and gives -22.55 dBm at ff_cold (``signoff sim signoff/lna.toml model`` on the patched drawing).

Dc bench stopped at coarser steps
---------------------------------

To keep CI within its CPU budget the dc benches' largest step was raised from 1 ns to 4 ns, which at tt moved vce_max_v by 0.7 mV and passed every corner and every mismatch sample of a clean-clone run. At the crossing tt_hot_2v4 (``make crossings``) the dc run then stopped with a time step too small at 5.003 us, as IREF returns, in one of the npn13G2 instances. At 3 ns that crossing ran through, but in the next clean-clone run the dc bench under the planted fault x_divider_to_vcc stopped the same way at ss_hot, so the fault could not be judged. The dc benches are back at steps of at most 1 ns, which ran through every case so far, and CI goes over its CPU budget (see the README).

TopMetal2 sheets too wide for the slit rules
--------------------------------------------

The first redraw covered the two CX plates, CB2's plate and the supply bypass with single TopMetal2 sheets 36 to 89 um tall, and the kit's DRC refused them (Slt.c.TM2: no metal wider than 30 um without a slit). Its via arrays also sat off the 5 nm grid and overlapped where a stack met a strip that had its own array. Every sheet wider than 30 um is now drawn as bars of at most 26 um with 3 um slits (5 um between TopMetal2 bars longer than 50 um, see "Rules the kit's deck did not report"), joined at both ends, via arrays are placed on the grid, and a strip's own vias stop where the bottom strip's begin.

Breakpoints where IREF returns
------------------------------

With steps of at most 1 ns the dc bench took 106 to 159 s of user CPU time a run, and CI runs it 45 times. Its states hold still for most of the 16 us, so both dc benches were given steps of up to 10 ns. With steps of 4 ns and IREF's 10 ns edges, the stop described above came back at the crossing tt_hot_2v4: the dc bench stopped at 5.003 us on a time step too small in the npn13G2 instance x167 and gave no pdc_mw, vce_max_v or t_on_ns.

IREF's edges were then slowed to 200 ns in both benches. The dc bench ran through at tt_hot_2v4 with steps of 4, 10 and 20 ns, but under the planted fault x_divider_to_vcc at ff_hot it stopped again in x167 at 5.012 us, with IREF at 6 uA, so the fault could not be judged. The slow return also raised dc.vce_max_v at ff_hot from 1.457 to 1.467 V, because the large helper (xdut.cb to xdut.vb1) reached 1.467 V at 5.028 us while IREF crept back, against 1.19 V with the 10 ns edge. The slow edges were dropped.

IREF's edges are back at 10 ns. Each bench holds a breakpoint every 2 ns for the 100 ns after IREF returns, from a zero-volt PWL source into 1 kohm, which holds the steps there to about 1 ns as before, and takes steps of up to 10 ns elsewhere. The same grid over the first 60 ns of the loss in dc_iref_loss was not kept. Each breakpoint restarts the integration at first order, which damps the vce peak that follows the loss, and dc_iref_loss.vce_max_v read 6.8 mV low at tt.

Every run then went through: the five corners, the six crossings, the fault at the five corners (vce_max_v from 2.38 to 2.59 V) and 30 mismatch samples at tt, whose highest vce_max_v of 1.385 V compares with 1.384 V in the last CI run. Against the 1 ns runs at the five corners, at tt_hot_2v4, under the fault at ss_hot and ff_hot and in three samples at tt, dc.vce_max_v moves by -0.05 to +1.0 mV and t_on_ns moves by 0.17 ns at most. pdc_mw, vx_v, istack_ma and idis_ua agree to 0.001 %, apart from the fault's idis_ua (0.66 uA at ss_hot and 1.62 uA at ff_hot), which moves by 0.07 % at most. dc_iref_loss.vce_max_v moves by -2.6 to +1.4 mV. A dc run now takes 32 to 48 s of user CPU time, and a dc_iref_loss run 22 to 28 s instead of 48 to 70 s.

Returns joined behind the ground strap
--------------------------------------

In the first netlist with separate bypass returns, each return strap met the core's ground vss on the device side of the vss strap, so the output loop's return (the supply bypass through ret_vcc) ran through the vss strap too. With any supply lead, mu fell near 60 GHz: 0.991 with 0.1 nH and 0.965 with 1 nH at ff_cold in high gain (trial decks of sp_integration on the schematic core, with the feed resistor, a 5 pH vss strap and 10 pH return straps). Damping one of the four supply plates with 3 or 8 ohm in series left mu at 0.966 and 0.965, while a vss strap of zero brought it to 1.06. The returns and vss now reach pins of their own, which meet outside the core (vsspin in ``design/lna.spice``), and the same trial gave mu of at least 1.04 in every case.

Supply lead against the core's bypass
-------------------------------------

The benches fed VCC from an ideal source at the supply bypass. Fed through 100 pH, the core's 7 pF of bypass on the supply resonates near 6 GHz, where |S22| reached 2.61 and mu 0.36 at ff_cold in high gain. A feed resistor of about 9.5 ohm (rppd 40 by 1.2 um) now sits between the supply pin vccin and the bypassed bus. With it shorted in a trial deck of sp_integration (schematic core, ff_cold), mu fell to 0.43 at 3.55 GHz with 0.3 nH of lead (|S22| 2.32) and to 0.58 at 5.8 GHz with 0.1 nH, and with it in place mu stayed at 1.04 or more for every lead from 0.1 to 1 nH. It drops about 50 mV at 5 mA, and at ss_cold the highest Vce and VX stay within their budgets (dc bench on the schematic core: vce_max_v 1.305 V at ss_cold and 1.451 V at ff_hot).

Coil leads across T2's pin span
-------------------------------

The leads from the core's pins to the coils were in no netlist. With the pins as the RF-strap core had them, the generated leads of T2 came to 65.8 pH (c1 and e2), 54.3 pH (b2) and 52.4 pH (b2c), against windings of 121 to 185 pH, and X's two leads to 22 and 26 pH. On the core with separate returns and those leads, sp_integration at tt gave 9.8 dB of high gain and mu from 0.85 (20 pH of ground) to 0.98 (nominal), untuned. The pins were regrouped by coil (T2's five pins within 69 um), which brought every lead to 31 to 35 um and 15.6 to 18.5 pH.

Core ground as a common impedance
---------------------------------

Every net's capacitance to the substrate and the plane returns through the core's ground vss, so the vss strap is common to the output and the input. On the regrouped core, with the return straps scaled to their targets in trial decks of sp_hg at ff_cold, mu fell to 0.69 at 21.5 GHz, inside the band, with vss at 20 pH; |S12| there was -31 dB. With vss at 4.8 pH, mu was 1.02 at 41 GHz. Nine vss pins between the coil groups now bring the vss strap from 60.6 to 11.4 pH.

Ground impedance that no bench could see
----------------------------------------

The core's ground was named gnd in every block file. ngspice reads that name as node 0 inside every subcircuit, so an inductor placed between the core's ground terminal and the outside ground did nothing, and every figure stayed where it was to the fourth digit. ``tests/cases/kit/ground_node.cir`` shows it on two 1 ohm blocks behind 1 nH: the block with a gnd port reads 1 ohm at 1 GHz and the block with a vss port 6.4 ohm. The core's ground is now vss, its pins meet the return pins at vsspin in ``design/lna.spice``, and vsspin reaches the IP's ground through ``ground_l``. With that, the ground20 case of sp_integration at ff_cold moves the high gain from 18.77 to 19.04 dB and mu at 1 GHz by less than 0.001 (``signoff sim signoff/lna.toml sp_integration`` at the five corners).

X lead common to both stages
----------------------------

With one lead from the X pin to T2, that lead carried Q1's collector current and Q2's emitter current, as the X strap had before it, and 10 pH there took mu at ff_cold to 0.975 at 53 GHz (design review, Q2). X now feeds the primary and the emitter winding through one lead each, joined only at the pin, and a base stopper of about 6 ohm (xrstop, rppd 33 by 0.5 um) sits at the cold end of Q2's base winding. On the retuned core, with the stopper shorted in trial decks (its rppd 1000 times wider), mu at ff_cold falls to 0.78 at 19.1 GHz in high gain, to 0.74 with 20 pH of ground and to 0.42 with a 0.3 nH supply lead, and the stopper costs 0.27 dB of gain at ss_hot (15.74 against 15.47 dB). Before the stopper was drawn, a 6 ohm resistor in Q2's base path in trial decks of sp_integration held mu at 1.039 or more at ff_cold in every integration case, and with the feed resistor shorted in the same decks mu fell to 0.883.

Retune with returns, stopper and leads
--------------------------------------

On the core with its return straps, the drawn stopper (whose route adds 31 pH to the b2c strap) and the leads, the coils of the RF-strap core gave 11.6 dB of high gain at ss_hot, S11 of -5.5 dB there and 15.9 dB at ff_cold (``signoff sim signoff/lna.toml sp_hg sp_lg noise_hg --corner tt,ss_hot,ff_cold``). A coordinate search over the seven windings on copies of the sp_hg, sp_lg and noise_hg decks at tt, ss_hot and ff_cold moved T1 to a 192 pH primary and a 173.9 pH secondary, T2's base winding to 287 pH and Lc to 154.7 pH. T2's larger base winding grew its outline, which the floorplan turns into leads up to 1.7 pH shorter, and the corners were run again with those leads. The stretch noise figure at tt (3.48 dB against 3.5 dB) and the low gain at ss_cold (7.78 dB against 8 dB) are the closest rows.

KLU in the model bench
----------------------

KLU runs the S-parameter, tone and dc benches of the extracted amplifier several times faster than ngspice's default solver with the same figures, but .noise does not run with it, so the noise decks keep the default. In the model bench, KLU in the decks of the whole amplifier's staircase and of the two tones stopped the runs: at tt the whole amplifier's staircase failed dynamic and true gmin stepping, and at ss_hot and ff_hot the second stage's two-tone deck exited with an error after a singular matrix (``signoff sim signoff/lna.toml model`` at tt, ss_hot and ff_hot). The model bench keeps the default solver in every deck.

Model agreement on the core with returns and leads
--------------------------------------------------

On the retuned core the model bench first stopped at every corner, because the low-gain staircase of the whole amplifier compressed by only 0.84 to 0.90 dB at -6 dBm and the input stage's high-gain staircase by only 0.26 dB at -12 dBm at ss_hot. The staircases now reach -11 dBm (whole amplifier, high gain), -2 dBm (whole amplifier, low gain), -6 dBm (input stage, high gain) and 4 dBm (input stage, low gain), in 3 dB steps around the 1 dB points (see the note on CI time). The model then lies above the transistors' 1 dB points by 1.10 to 1.84 dB in high gain and 0.54 to 1.23 dB in low gain, and model_gain, which held the stage cascade to the whole amplifier's gain within 0.003 dB on the RF-strap core, reads 0.32 to 0.79 dB (``signoff sim signoff/lna.toml model`` at the five corners). A trial run at tt with every lead at a millionth of its inductance gave a gain error of 0.85 dB and agreement errors of 1.64 and 0.93 dB (with 2 dB steps), so the leads are not the cause. The stage split at c1 no longer reproduces the amplifier with the return straps, the stopper and the retuned windings, and the cause has not been found. ip1db_hg_agreement and ip1db_lg_agreement stand in ``signoff/pending``. The transistors' own 1 dB points keep their margins, -16.98 dBm in high gain at ff_cold against the -22 dBm limit and -5.97 dBm in low gain at ss_cold against -16 dBm.

Reference chain fault not caught on the retuned core
----------------------------------------------------

In the first clean-clone run of this design the planted fault reference_chain_tap, which taps the reference chain after its first unit and cuts the stack current to about 1.6 mA, left ip1db_hg inside its limit at every corner: the model gave -16.1 to -19.9 dBm against -22 dBm, and the transistors' own staircase -18.9 to -21.8 dBm, while the high gain fell to 12.6 dB at ss_hot. With the staircases in 3 dB steps the second clean-clone run gave -16.1 to -20.1 dBm from the model and -18.6 to -22.1 dBm from the transistors. The retuned input stage is more linear, so the model's rating holds even at about a third of the current. The fault stays in with its row and stands in ``signoff/pending`` as a listed miss.

CI over its budget with the model bench
---------------------------------------

The first clean-clone run of this design took 2157 s of wall time and 164.4 CPU-minutes on 8 cores: 775 s for the rows of ``signoff/lna.toml``, 1006 s for its planted faults, 321 s for ``signoff/lna_rc.toml`` and 31 s for ``signoff/lna_core.toml``. The model bench's thirteen decks at tt took 776 s of CPU time together (all run at once on the 8 cores), and the bench runs ten times, at the five corners for the rows and again under reference_chain_tap, so it took most of the CPU time. Under a planted fault signoff gives each fault two cores, and the model bench's two decks at once set the fault check's wall time. Two changes were tried on copies of the model bench's decks at tt. Steps of 1 ps instead of 0.5 ps moved the transistors' high-gain 1 dB point by 0.37 dB and the input stage's low-gain IIP3 by 1.6 dB, and were dropped. KLU for the whole amplifier's operating point and AC gain ran in under 3 s instead of about 45 s with the same gains at every corner, but under reference_chain_tap at ff_cold its operating point came only from ngspice's transient fallback, which the deck runner refuses, and it was dropped too. The staircases now step by 3 dB around their 1 dB points instead of 2 dB, with six levels each, and the model bench runs four decks at once.

RC operating point at ff_cold
-----------------------------

On the RC extraction at ff_cold, ngspice finds the operating point of sp_hg and sp_tolerance (and in one of two runs of noise_hg) only by its transient fallback, after dynamic and true gmin stepping and source stepping fail at nodes of the bias block, and signoff notes it. Two clean-clone runs of the same design gave 18.306 and 18.336 dB of gain there, and the other corners agree to 0.0002 dB. The figures at ff_cold lie far inside their limits, and the cause is not yet found. A nodeset or a start-up state for the bias block has not been tried. With the 44 um gain-step switch, a single-bench run (``signoff sim signoff/lna_rc.toml`` at the five corners) gave 17.91 dB there and the next clean-clone run 18.35 dB, a spread of 0.43 dB, while the other four corners agreed to the three decimals that the single-bench run printed. Since the RF benches start Newton from the enabled bias point (see VCC and VDDL ramping together), no operating point of the RC configuration needed the fallback in the clean-clone run of this design, and the high gain at ff_cold was 18.35 dB. Why the fallback's figure moved between runs was not found.

Supply ramp with EN already high
--------------------------------

With VDDL, EN and IREF present before VCC, a ramp of 100 or 150 ns put the small beta helper at 1.59 to 2.30 V on the extracted core (bench dc_vcc_ramp, 1.59 to 1.83 V at 100 ns and 2.02 to 2.30 V at 150 ns over the five corners). The reference dump's capacitor returned to VCC so that ddelay would track a ramp while EN is low. With EN high, d sits at ground and the ramp coupled about 1.3 V into ddelay through the 100 kohm, so the dump took IREF while the helper rail, already on, followed VCC with the helpers' bases starved. The dc bench ramped VCC only with EN low, so no run had shown it. The capacitor now returns to ground and is 0.3 pF instead of 0.79 pF, so the delay is about 30 ns. That is short enough for ddelay to follow d early in a 100 ns ramp with EN low, and the order of the enable edges holds in the dc bench of the clean-clone run: VB2 reaches 90 % of its value 9 to 18 ns after EN rises and the stack half its current 41 to 56 ns after, and when EN falls the helper rail drops within 7 to 12 ns while the IREF node stays above 0.5 V for 44 to 89 ns. dc_vcc_ramp gives 1.237 to 1.288 V at the five corners, and ramps of 120 ns to 3 us, IREF drawn from VCC, and VCC falling to 0 V and returning in 100 ns with EN high gave 1.19 to 1.29 V in copies of the bench at the five corners, except the 3 us ramp at ff_hot, which stopped on a time step too small in that copy and gave no figure. The faster dump made the mirror start 40 to 60 ns after EN rises, where steps of 10 ns stopped the dc benches on a time step too small at ss_hot, so both dc benches take breakpoints every 2 ns for 100 ns after EN rises. The new bench itself stopped at ss_hot and ff_hot near the top of the ramp with steps of 1 ns, where the helper rail snaps on within a nanosecond, and it takes steps of 0.5 ns.

VCC and VDDL ramping together
-----------------------------

With VCC and VDDL ramping from 0 V together and EN driven by a sg13g2_buf_1 on VDDL with its input high (bench dc_supply_ramp), the highest HBT collector-emitter voltage on the extracted core was 1.263 to 1.717 V, and Q2 passed 1.5 V at ss_hot (1.717 V, 100 ns ramp) and ss_cold (1.689 V) in both ramps (``signoff sim signoff/lna.toml dc_supply_ramp`` at the five corners). While EN was still below the enable switches' threshold, d followed VCC only to about 0.65 V and ddelay, behind its 30 ns delay to ground, stayed at 0.4 V or less, below the dump's threshold, so the dump never took IREF and the IREF node was already at 1.1 to 1.3 V (ss_cold, 100 ns ramp, a copy of the bench that saves the bias nodes). When EN switched, near the top of the ramp, the rail's gate fell with d, the helper rail came up within a few ns and VB1 rose while VB2's divider was only starting, so Q1 pulled X down under a VB2 that was still low. The dump's delay holds the mirror back only when ddelay starts high, which is when EN rises after VCC. The dc bench ramps VCC with EN low and dc_vcc_ramp has EN high before VCC, so neither showed it.

The first trial drove ddelay from off2 instead of d, so that the dump would follow VB2's switch. On a copy of the extracted netlist it reached 2.10 V across the small helper at ss_hot with a 150 ns ramp, because ddelay lagged off2 during the ramp and the dump took IREF after the rail was up, and dc_vcc_ramp stopped at ss_cold on a failed operating point. The second put a switch on sg, the X sink's delayed enable, in series with the rail's gate pull-down. Its dc benches held every HBT to 1.37 V, but it left the IREF node charged while the rail waited, so the mirror still snapped on. In its clean-clone run the RC extraction's sp_tolerance found no operating point at tt and one more corner, because ngspice's transient fallback stopped on a time step too small at the large helper, and sp_lg, tran and sp_integration needed that fallback at ff_cold. The switch (xmgs) now sits in series with the enable switch, so d itself waits for sg. The helper rail, which needs d low, and the dump's release therefore follow VB2 in every order of VCC, VDDL and EN, and the rail still drops at once when EN falls. In a fast ramp the dump only partly holds IREF: at ss_hot with a 100 ns ramp ddelay reaches only 0.95 V and the IREF node stays at 1.2 to 1.3 V, but the rail stays off until d falls, so VB1 stays near 0.5 V and VB2 is up about 35 ns before the mirror starts (the clean-clone run's raw file, and a copy of the bench that saves the bias nodes).

dc_supply_ramp gives 1.263 to 1.388 V (Q1 at ff_hot with a 100 ns ramp, while VB2 is up and the stack has not started), dc_vcc_ramp 1.207 to 1.315 V, dc.vce_max_v 1.454 V (ff_hot), and dc.t_on_ns rose from 48 to 76 ns to 72 to 126 ns (single-bench runs of dc, dc_iref_loss, dc_vcc_ramp and dc_supply_ramp at the five corners, and the same figures in the clean-clone run). The mirror now starts up to 126 ns after EN, so the dc benches' 2 ns breakpoint grids span 200 ns. Copies of the bench at the five corners on the drawn core gave 1.19 to 1.46 V, and the stack reached its current in every one: ramps of 200 ns to 3 us, IREF from a host mirror on a 2.6 V rail of its own, VDDL 300 ns after VCC and VCC 300 ns after VDDL followed by VCC falling to 0 V for 1 us and returning with EN high, and VCC at 2.4 and 2.6 V with VDDL at 1.08 and 1.32 V. The highest, 1.460 V, is Q1 at ss_hot with VCC at 2.6 V and VDDL at 1.08 V, the same state that sets dc.vce_max_v.

From zero, Newton still failed on the final core at some corners, and ngspice's transient fallback then gave operating points that moved the low gain at ff_cold by 0.0009 dB. With a slower supply ramp in the fallback (optran) it gave 5.99 dB and -25.9 dB there, so the fallback is not trusted. A nodeset of the enable logic's nets (d, dslow, on2, off2 and sg at their enabled levels, in the benches' supplies) made every RF bench at the five corners, sp_hg with 30 samples at tt and the RC configuration's three benches converge by gmin stepping in single-bench runs, and the low gain at ff_cold came within 0.0001 dB of the landed core's. Three clean-clone runs then failed in turn. In the first, the nodeset's high levels were written as {vdd}, and in a deck without those nets ngspice stopped on a syntax error instead of ignoring them, which stopped the model bench, whose stage decks place the core without the amplifier's top cell. In the second, with plain numbers, sp_integration under the planted fault supply_feed_rsil found no operating point at ss_hot, because under a planted layout fault the extraction gives the bias block's inner nets no names and the nodeset did not apply. The nodeset was moved to IREF, VB1, VB2 and X, nets that keep their names in every netlist, at the enabled bias point at tt, rounded (1.7, 0.9, 2.1 and 1.2 V). Rerun with it, the 90 RF decks of the second run (the five corners, the 30 samples, the RC configuration, and the planted faults supply_feed_rsil and base_feed_thin) all converged without the transient fallback. In the third run the model bench stopped at ff_cold, where the stage deck of Q1's output impedance took the guess for IREF and failed source stepping. The nodeset was therefore moved to benches/fixture.spice, which only the whole-amplifier decks include, and the stage decks were left to start from zero (see the next entry for the nodeset that both now take). Without IREF the guess is not enough: five of the 30 samples of sp_hg in the third run found no operating point when rerun with VB1, VB2 and X alone.

Operating point left to gmin stepping
-------------------------------------

The clean-clone run of the design above passed here, but on CI's host the RC configuration's sp_tolerance found no operating point at ss_hot: gmin stepping, source stepping and the transient fallback all failed there. From the nodeset of IREF, VB1, VB2 and X, Newton had failed in nearly every RF deck, and each operating point came from dynamic or true gmin stepping, which rounding on another host can tip. Op-only copies of 50 RF decks of the run here (the five corners of the RC configuration's three benches and of sp_hg, sp_lg, sp_integration and noise_hg, five samples of sp_hg, and the decks of the planted faults supply_feed_rsil and base_feed_thin), each rerun six times with the temperature moved by 0 to 0.0005 C, converged by Newton in 33 of 300 runs, by gmin stepping in 265, and not at all in 2 (sp_tolerance at ss_hot and supply_feed_rsil's sp_integration at ff_hot). Newton failed even from the converged values of every named net, and converged from a nodeset of every node. The nodes that decide it are the HBTs' thermal nodes: with the named nets and the thermal nodes set, whether at their converged rise or at 0 or 5 K, Newton converged at ss_hot, and without the thermal nodes it did not. During the failing Newton iteration ngspice reports that the HBT's temperature limiting function received NaN. benches/fixture.spice now sets the pins and test points, the bias block's named nets and the eleven thermal nodes at the enabled point at tt, rounded. The same reruns, four of each of 60 decks (the 50 above, lna_core's sp_hg and tran at the five corners), converged by Newton in 229 of 240 runs. The other 11 are the decks of supply_feed_rsil, where the fault leaves the bias block's inner nets and the reference transistor unnamed; they converged by gmin stepping in those runs and in eight more of each corner. The model bench's stage decks, which started from zero, had converged by gmin stepping (true gmin stepping in 3 of their 95 operating points in the run here). They now take the same nodeset with the amplifier's instance name taken off; the IREF guess alone had stopped the stage deck of Q1's output impedance at ff_cold (see VCC and VDDL ramping together), but with the bias nets and thermal nodes, op-only copies of eight stage decks (both stages in both modes, the two impedance decks and two of the four tone decks) at the five corners converged by Newton in all 160 of four reruns each. After the change, ``signoff sim`` of the RC configuration's sp_tolerance at ss_hot gave the figures of the run here (gain 14.871 dB), and so did the model bench at ss_hot with the fixture's nodeset alone (the model's 1.1107 dB error of ip1db_hg) and at ff_cold with the stage decks' nodeset too (1.349 dB, and the same gain, noise figure and intercepts to the digits printed). In those runs every operating point of the whole amplifier, and at ff_cold every one of the stage decks, came from Newton. The clean-clone run with both nodesets exited 0 in 1132 s, against 1622 s before. In it every operating point of the RF and model benches of the three configurations converged by Newton, except under two planted faults, where gmin stepping found them and none needed the transient fallback. Under supply_feed_rsil, whose bias nets are unnamed, sp_integration took true gmin stepping in all 18 operating points at ss_hot. Copies of that deck with each S-parameter sweep replaced by an operating point ran 18 times at ss_hot: true gmin stepping was needed in 153 of their 324 operating points and failed in none. At ff_hot, in 6 runs, it was needed in none. With the former four-net nodeset, the same copies at ff_hot needed it in 106 of 108 operating points, and in one run of the six it failed in 8 of them and the transient fallback found no operating point. Under reference_chain_tap, the stack runs at 1.6 mA, far from the nodeset, and its model bench took true gmin stepping in 8 operating points. Op-only copies of its ten stage decks, eight runs each, needed true gmin stepping in 21 of 80 at ff_hot and 6 of 80 at ss_hot, against 13 and 7 of 80 without the stage decks' nodeset. The transient fallback came in 1 of 80 at ss_hot either way, so the nodeset leaves that fault's margin where it was.

Low gain above 8 dB at the low end of VDDL
------------------------------------------

The gain step's switch is driven at VDDL, and the corners pair fast transistors with VDDL 1.32 V and slow ones with 1.08 V, so no run had fast or typical transistors with the gate at 1.08 V. With VDDL at 1.08 V the 32 um switch's on-resistance rose from 18 to 24 ohm (tt, 1.32 and 1.08 V) and the low gain reached 8.01 dB at tt, 8.55 dB at ff_hot and 8.60 dB at ff_cold on the extracted core (row gain_lg_vddl, sp_lg at VDDL 1.08 and 1.32 V). The switch is now 44 um wide, 13 to 17 ohm over VDDL at tt, so the step is larger and VDDL moves it less (0.8 to 1.2 dB instead of 0.9 to 1.4 dB). gain_lg_vddl spans 5.14 dB (ss_hot, 1.32 V) to 7.33 dB (ff_cold, 1.08 V). Nine widths and shunt lengths were run on copies of the extracted netlist first: 48 um put the window's edges 0.83 and 1.0 dB away, but cost 0.29 dB of high gain at ss_hot and left gain_hg_integration 0.11 dB above its limit, and 64 um cost 0.7 to 0.8 dB, which would take gain_hg_integration under 14 dB. A 40 um switch with a shorter shunt only shifted the window, with the same spread over VDDL. One trial, 44 um with a 0.9 um shunt, stopped in sp_lg at ss_cold with VDDL at 1.32 V on a failed operating point (transient fallback, time step too small); the chosen 1 um shunt gave an operating point at every corner and VDDL in the clean-clone run. With 44 um the high gain at ss_hot is 15.26 dB (0.21 dB less), the noise figure 4.30 dB, gain_hg_integration 14.23 dB, and ip1db_lg_agreement falls to 0.39 to 0.80 dB (signoff sim signoff/lna.toml with sp_hg, sp_lg, noise_hg, sp_integration, tran and model at the five corners).

Rules the kit's deck did not report
-----------------------------------

The kit's deck, as ``signoff run signoff/lna_core.toml`` runs it, passed the core, and so did the kit's deck run on its own in deep, flat and tiling modes. Read as the rules' text in that deck states them, the drawing broke two of them. TM2.bR (5 um of space beside a TopMetal2 line wider than 5 um, over a run of more than 50 um) was broken four times: by the 3 um slits between the supply bypass sheet's bars, 20 um wide with runs of 82 to 88 um between the end bars, and by the e1l band, which ran 92 um at 3 um under the c1 band. LU.b (a substrate tie within 20 um of any part of an n+ active) was broken by the far corner of the gain step's switch, 20.55 um from CB1's guard rings. The supply sheet's bars are now 5 um apart, as is every TopMetal2 sheet whose bars run more than 50 um, the e1l band ends 5 um under the c1 band (11.5 um tall instead of 13.5 um, which raises the e1l strap from 4.95 to 5.23 pH), and a tie row 8.4 um wide lies under the switch on its source drop. ``make layout-rules`` checks both rules on the drawing and ``.ci/run`` fails on any hit; on the drawing before this fix it gave the four and the one hits above.
