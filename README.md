# LNA24

LNA24 is a 24.125 GHz low-noise amplifier for the receive path of a wearable vital-sign radar patch, built as hard IP on IHP SG13G2. Two npn13G2 common-emitter stages are stacked on one bias current of 4.5 mA. The first collector drives the second stage through a double-transformer coupling (DTC): the collector coil is the primary, and two secondaries drive the second base and the second emitter in anti-phase. The node between the stages (X) is bypassed to both rails and sits near half the supply, so no HBT sees more than 1.5 V collector-emitter. A switched rppd shunt at the first base gives a low-gain mode, and a beta-helper HBT mirror sets the stack current from the host's 100 uA reference.

## Block diagram

```
          T1 (base transformer)              T2 (DTC, three windings)              Lc
 RFIN ─┬─ Lp ║ Ls ─┬─ B1 ─┤Q1├─ C1 ─ Lp2 ─┬─ X ─┬─ Ls2 ─ E2 ─┤Q2├─ C2 ─ Lc ─ VCC
       │           │      │ E1             │     │              │ B2       │
      GND          │     Le               CX    │             Lg2        CDC ─ RFOUT
                   │      │           (GND and VCC)             │            (50 ohm || 30 fF)
        gain step ─┘   RE1 ║ CE1                  └─ X sink    B2C ─ rppd ─ VB2
   (cmim, rppd, sg13_lv switch)                                  │
                B1C (cold end of Ls) ─ rppd ─ VB1              C to GND
 IREF, EN, VDDL ─ bias (beta-helper mirror, VB2 string, X hold divider, enable sequencing)
```

The coils are lumped models (Q of 12 at 24.125 GHz from an RL ladder, k = 0.7 within each transformer) outside the drawn core. The core `lna_core` holds every active part of the five blocks and is drawn by a klayout.db script. Capacitors in RF current paths are cap_rfcmim, whose model carries their inductance.

| file | block |
|---|---|
| design/input_stage.spice | Q1 (two Nx=6), emitter ballast RE1 with its RF bypass, base feed and cold-end bypass |
| design/gain_step.spice | cap_rfcmim, rppd shunt and sg13_lv switch at the first base |
| design/stage2.spice | Q2 (two Nx=4), CX and the damped bypass at X, both split to GND and VCC, base feed |
| design/output_match.spice | DC block into the mixer load and the supply bypass |
| design/bias.spice | beta-helper mirror, VB2 string, X hold divider, enable sequencing |
| design/coils.spice | lumped coils and transformers |
| design/lna_core.spice | the drawn core, drawn by `layout/lna_core.py` |
| design/straps.spice | the RF straps between the core's pins and its devices, each a resistor and an inductor from the drawn dimensions; written by `make layout` |
| design/leads.spice | the leads from the core's pins to the coils' terminals, each a resistor and an inductor from a straight TopMetal2 bar; written by `make floorplan` |
| design/lna.spice | top: the core with its straps (`core_pins`) and the coil networks around it (input network, interstage, output network), with estimated wire loads |

## Results

Every row of the amplifier is judged on the netlist extracted from the drawn core (capacitance only), with the RF straps and return straps of `design/straps.spice` between the core and the lumped coils and the coils' leads of `design/leads.spice`. The figures were made by the clean-clone run of `.ci/run` on the design of this commit (`signoff run signoff/lna.toml`, the first part of `make signoff`), at the five corners of the specification (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, for the mismatch rows, 30 fixed-seed samples at tt. The table is written by `python3 -m lna.results summary` from that run's `build/signoff/lna/spec/values.csv`, and its last column says which netlist made each figure. The compression rows, the model's agreement and IIP3 come from the stage model (`lna/model.py`), whose parameters the command bench `model` (`python3 -m lna.stages`) takes from stage benches on the same extracted netlist at each corner. The run's verdict is SIGNOFF OPEN, because every item that fails stands in `signoff/pending`.

| row | figure | limit | typical | worst (where) | from |
|---|---|---|---|---|---|
| gain_hg (binding) | sp_hg.gain_db | ≥ 14 dB | 17.215 | 15.227 (ss_hot) | extracted |
| nf_hg (binding) | noise_hg.nf_db | ≤ 5 dB | 3.4716 | 4.2948 (ss_hot) | extracted |
| s11_hg (binding) | sp_hg.s11_db | ≤ -8 dB | -25.693 | -13.047 (ff_cold) | extracted |
| mu_hg (binding) | sp_hg.mu_min | ≥ 1 | 1.0474 | 1.0381 (ff_hot) | extracted |
| mu_lg (binding) | sp_lg.mu_min | ≥ 1 | 1.0474 | 1.0381 (ff_hot) | extracted |
| gain_lg (binding) | sp_lg.gain_db | ≥ 4 and ≤ 8 dB | 6.0803 | 6.4275 (ss_cold) | extracted |
| ip1db_hg (binding) | model.ip1db_hg_dbm | ≥ -22 dBm | -14.646 | -15.521 (ff_cold) | model (extracted stages) |
| ip1db_lg (binding) | model.ip1db_lg_dbm | ≥ -16 dBm | -3.1444 | -4.1692 (ss_cold) | model (extracted stages) |
| pdc (binding) | dc.pdc_mw | ≤ 24 mW | 12.807 | 12.807 (tt) | extracted |
| vce (binding) | dc.vce_max_v | ≤ 1.5 V | 1.3786 | 1.4545 (ff_hot) | extracted |
| function_tt (binding) | tran.gain_hg_db | ≥ 14 dB | 17.177 | 17.177 (tt) | extracted |
| function (binding) | tran.gain_hg_db | ≥ 14 dB | 17.177 | 15.178 (ss_hot) | extracted |
| startup (binding) | dc.t_on_ns | ≤ 1000 ns | 91.332 | 125.55 (ss_hot) | extracted |
| model_gain (binding) | model.gain_err_db | ≤ 1 dB | 0.56156 | 0.81091 (ff_cold) | model (extracted stages) |
| vce_mismatch (binding) | dc.vce_max_v | ≤ 1.5 V |  | 1.385 (tt sample 25) | extracted |
| gain_mismatch (binding) | sp_hg.gain_db | ≥ 14 dB |  | 16.747 (tt sample 29) | extracted |
| iip3 (stretch) | model.iip3_dbm | ≥ -12 dBm | -5.4029 | -5.9402 (ff_cold) | model (extracted stages) |
| nf_typical (stretch) | noise_hg.nf_db | ≤ 3.5 dB | 3.4716 | 3.4716 (tt) | extracted |

The core's ground is the net vss, and each bypass loop returns to a pin of its own (ret_b1, ret_e1, ret_x, ret_vcc), so that the ground and the returns can carry the impedances of the drawing and of the integrator's connection. ngspice reads a node named gnd as node 0 inside every subcircuit, which is why no block file names a ground gnd. The supply enters the core through a 9.55 ohm feed resistor that damps the supply bypass against the supply lead, and a base stopper of about 6 ohm sits at the cold end of Q2's base winding. The gain step's sg13_lv switch is 44 um wide, so that VDDL, which drives its gate, moves the low gain by only 0.8 to 1.2 dB.

The bench sp_integration runs both modes over the integrator's parasitics: every strap, return strap and lead at 1.3 times with coil Q 10.8; 5, 10 and 20 pH between the core's ground pins and the IP's ground; VCC fed through 0.1, 0.3 and 1 nH; and the impedance at the VCC pin from 0.1 to 1 GHz with both ports terminated. Its rows of the project's own are met at every corner in the same run: mu_hg_integration and mu_lg_integration (least mu over the cases, above 1) at least 1.0381 (ff_hot), gain_hg_integration (S21 at 24.125 GHz in the worst case, at least 14 dB) at least 14.21 dB (ss_hot, tolerance case, 0.21 dB of margin), and vcc_rmin_ohm (at least 0) at least 10.93 ohm (ff_hot). The planted fault supply_feed_rsil, which draws the feed resistor in rsil (about 0.44 ohm), is caught by mu_hg_integration. The datasheet's Integration section gives what the IP needs from its surroundings and the figures of every case.

The resistance and inductance of each strap between a pin and its device come from its drawn dimensions (`doc/strap_table.rst`, written by `make layout`), and those of each lead from the floorplan (`doc/lead_table.rst`, written by `make floorplan`). The same benches on an RC extraction of the core (`signoff run signoff/lna_rc.toml`, same run) meet the rows of the project's own at every corner: high gain at least 14.94 dB (ss_hot, limit 14 dB), NF at most 4.53 dB (ss_hot, limit 5 dB), S11 at most -11.29 dB (ff_cold, limit -8 dB) and mu at least 1.042 (ff_hot). With every coil's Q at 10.8 and every strap at 1.3 times its inductance, on the RC extraction, the gain is at least 14.84 dB and mu at least 1.043. The RF benches and the model bench start Newton from the enabled bias point (a .nodeset in `benches/fixture.spice` of the pins, the bias nets and every HBT's thermal node). In this run every operating point of the three configurations' RF and model benches converged by Newton, except under the planted faults reference_chain_tap and supply_feed_rsil, which move the bias point or unname the bias nets and converged by gmin stepping; none came from ngspice's transient fallback. The RC extraction's high gain at ff_cold is 18.28 dB. The planted thin base feed (fault base_feed_thin) is caught by nf_hg_rc.

The project adds rows of its own in `signoff/lna.toml` beside the integration rows. vce_vcc_ramp (`dc_vcc_ramp.vce_max_v`, at most 1.5 V) ramps VCC from 0 V in 100 ns and in 150 ns with VDDL, EN and 100 uA of IREF present from the start, and holds the highest HBT collector-emitter voltage to 1.207 to 1.315 V at the five corners. vce_supply_ramp (`dc_supply_ramp.vce_max_v`, at most 1.5 V) ramps VCC and VDDL together from 0 V in 100 ns and in 150 ns, with EN and LOWGAIN from sg13g2_buf_1 buffers on VDDL and IREF drawn from VCC, and holds it to 1.263 to 1.388 V. The buffers are the kit's own cell, from the standard-cell netlist under `PDK_ROOT` that `signoff/lna.toml` includes, so signoff notes that cell as simulated from its SPICE netlist and marks the row's values as schematic ones in `values.csv`; the amplifier in that bench is the extracted core, as in every other bench. gain_lg_vddl (`sp_lg.gain_db`, 4 to 8 dB) runs the low gain with VDDL at 1.08 and 1.32 V at every corner, 5.08 dB (ss_hot, 1.32 V) to 7.27 dB (ff_cold, 1.08 V). vce_iref_loss (`dc_iref_loss.vce_max_v`, at most 1.5 V), the highest HBT collector-emitter voltage when IREF is lost for 300 ns while EN is high, is missed at every corner (1.63 V at ff_cold, 1.82 V at ff_hot) and stands in `signoff/pending`; the datasheet requires IREF whenever EN is high.

Three rows hold the stage model to the transistors at every corner, each at most 1 dB: ip1db_hg_agreement and ip1db_lg_agreement (the model's input 1 dB point against a power staircase of the whole amplifier that the model bench runs in each mode) and gain_lg_model (the model's low gain against the AC gain). gain_lg_model (0.24 dB at most) and ip1db_lg_agreement (0.38 to 0.79 dB) are met. ip1db_hg_agreement (1.09 to 1.79 dB, missed at every corner) stands in `signoff/pending`: on the core with its return straps, stopper and leads the stage split at c1 no longer reproduces the whole amplifier's gain (model_gain 0.31 to 0.81 dB, against 0.003 dB on the RF-strap core), and the cause has not been found. The model's 1 dB point lies above the transistors' at every corner, so ip1db_hg and ip1db_lg are judged on the optimistic side; the transistors' own points are -16.87 dBm at worst in high gain (ff_cold) and -4.55 dBm in low gain (ss_cold), against -22 and -16 dBm. Those points come from staircases whose levels are held 7 periods and measured over the last 3, which have not settled, so a steady tone compresses at a lower input level and the model's excess over it is larger than the agreement rows report.

The planted faults x_divider_to_vcc (caught by vce), supply_feed_rsil (mu_hg_integration), emitter_stack_missing (the drawn core's LVS) and base_feed_thin (nf_hg_rc) are caught. reference_chain_tap (the reference chain tapped after its first unit, about 1.6 mA of stack current) is no longer caught by ip1db_hg on the retuned core: the model gives -16.0 to -20.0 dBm, inside the -22 dBm limit, while the high gain falls to 12.4 dB at ss_hot. It stays in as a listed miss in `signoff/pending`. The cases Q5, Q7 and V1 to V3 of the design review (overdrive at the transistors' terminals, the model's knee, the disabled current with X held, the clamp for IREF loss and the input rating) are not built yet and stand in `signoff/pending` under keys of their own.

The drawn core is signed off by `signoff run signoff/lna_core.toml`: zero DRC errors in the kit's deck, an LVS match, and its own row (gain_hg on the extracted core at every corner, 15.23 dB at ss_hot) give SIGNOFF PASS. The core measures 492 by 248.8 um, 122,410 um² (`lna_core.area_um2` of that run). The kit's deck, as the sign-off runs it, does not report two of the kit's rules on a drawing of this core that breaks them, TM2.bR (5 um beside a TopMetal2 line wider than 5 um over a run of more than 50 um) and LU.b (a substrate tie within 20 um of every part of an n+ active); `make layout-rules` checks both on the drawing, and `.ci/run` fails on any hit.

That clean-clone run of `.ci/run` took 2023 s of wall time and 12,145 s of user CPU time (202.4 CPU-minutes) on 8 cores: 1744 s for `signoff/lna.toml` (829 s for its rows, 913 s for its planted faults), 52 s for `signoff/lna_core.toml` and 166 s for `signoff/lna_rc.toml`. That is over the aim of 30 minutes and 160 CPU-minutes. The previous clean-clone run, on another host, took 1132 s and 114.4 CPU-minutes. On this run's host the dc bench at tt (`signoff sim signoff/lna.toml dc --corner tt --samples 0 -j 1`) took 25.7 s of user CPU time on this drawing and 26.4 s on the drawing before the two rules above were met, so the layout change does not account for the difference. `.ci/run` prints both figures at its end. The benches without a noise analysis solve with KLU, the dc benches take steps of up to 10 ns with breakpoint grids after IREF returns and after EN rises, the supply-ramp benches take steps of 0.5 ns over 1.2 us and 1 us, and the model bench runs four decks at once with staircases in 3 dB steps.

The figures at each corner, the integration cases, the RF straps and leads, the ground and its returns, the floorplan with the coils' outlines, and the bench figures that no row judges are in the datasheet. The crossings of the specification's ranges (`make crossings`, run on this design) are all met.

![layout of lna_core](doc/figures/layout.png)

## Tools and set-up

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, KLayout (its Python module draws the core), Python 3.11 and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` on a configuration is signed off. The Python packages are numpy and scikit-rf (with pytest for the tests), installed by the Makefile.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, draws the core and runs every bench of the amplifier at the typical corner through `signoff sim`; it prints every row at tt, names the open ones, and fails only on a run that breaks or a miss that `signoff/pending` does not hold |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws `build/gds/lna_core.gds` from `layout/lna_core.py`, and writes the straps' values of that drawing to `design/straps.spice` and `doc/strap_table.rst` |
| `make signoff` | the whole sign-off of the three configurations over corners and mismatch, as CI runs it |
| `make datasheet` | the datasheet's result tables (corners, bench figures, stage parameters, capacitance-only against RC extraction) from the last `make signoff` |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside CI, and their table |
| `make sweep` | the power sweep of the extracted amplifier at tt in both modes against the stage model of the same run, outside CI: the datasheet's table and plot |
| `make two-tone` | two tones into the extracted amplifier at tt in high gain beside the model of the same run, outside CI: the datasheet's figure of the whole amplifier's IIP3 |
| `make layout-rules` | checks `build/gds/lna_core.gds` against the kit's rules TM2.bR and LU.b with `layout/rules.py`, and fails on any hit |
| `make figures`, `make layout-figure` | the datasheet plots from a typical run, and the picture of the layout |
| `make floorplan` | the picture of the core with each coil's outline beside its pins and the leads between them, and the leads' values in `design/leads.spice` and `doc/lead_table.rst`; it fails when another pin lies between one coil's pins, two coil outlines overlap or a lead cannot be placed |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which calls `make test`, `make layout`, `make layout-rules` and `make floorplan`, fails when the committed strap or lead files differ from what those targets write, then runs `signoff run` on each configuration in `signoff/`, and prints each configuration's wall time, `signoff/pending`, the whole wall time and the CPU time of every command it ran.

## Layout of the project

| folder | holds |
|---|---|
| design/ | the circuits, one block a file |
| benches/ | ngspice testbenches; `supplies.spice` holds the supplies and logic drive, `fixture.spice` adds the amplifier and the mixer load for the RF benches; `sweep.toml`, `figures.toml` and `crossings.toml` add runs outside CI |
| lna/ | measurement code (raw reader, S-parameters and mu, noise figure, tone gain, compression staircase, dc figures), the stage model (`model.py`) and its stage benches (`stages.py`), the power sweep comparison, the result tables, the plot generator and the RF strap estimates (`straps.py`) |
| tests/ | pytest tests with known answers; tests/cases/ holds their decks, tests/faults/ the planted faults |
| layout/ | the klayout.db script that draws lna_core, the check of two kit rules that the sign-off's deck does not report here, the picture writer, and the floorplan check that also writes the coils' leads |
| signoff/ | lna.toml (the amplifier, kind models), lna_core.toml (the drawn core, kind analog), lna_rc.toml (the RF rows on an RC extraction of the core, kind models), the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and figures |
