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

Every row of the amplifier is judged on the netlist extracted from the drawn core (capacitance only), with the RF straps of `design/straps.spice` between the core and the lumped coils. The figures were made by the clean-clone run of `.ci/run` on the design of this commit (`signoff run signoff/lna.toml`, the first part of `make signoff`), at the five corners of the specification (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, for the mismatch rows, 30 fixed-seed samples at tt. The table is written by `python3 -m lna.results summary` from that run's `build/signoff/lna/spec/values.csv`, and its last column says which netlist made each figure. The compression rows, the model's agreement and IIP3 come from the stage model (`lna/model.py`), whose parameters the command bench `model` (`python3 -m lna.stages`) takes from stage benches on the same extracted netlist at each corner. The run's verdict is SIGNOFF OPEN, because the two rows of the project's own in `signoff/pending` are not met.

| row | figure | limit | typical | worst (where) | from |
|---|---|---|---|---|---|
| gain_hg (binding) | sp_hg.gain_db | ≥ 14 dB | 16.908 | 14.869 (ss_hot) | extracted |
| nf_hg (binding) | noise_hg.nf_db | ≤ 5 dB | 3.2363 | 3.9878 (ss_hot) | extracted |
| s11_hg (binding) | sp_hg.s11_db | ≤ -8 dB | -25.107 | -13.851 (ss_hot) | extracted |
| mu_hg (binding) | sp_hg.mu_min | ≥ 1 | 1.0096 | 1.0053 (ff_cold) | extracted |
| mu_lg (binding) | sp_lg.mu_min | ≥ 1 | 1.0096 | 1.003 (ff_cold) | extracted |
| gain_lg (binding) | sp_lg.gain_db | ≥ 4 and ≤ 8 dB | 7.0314 | 7.5288 (ss_cold) | extracted |
| ip1db_hg (binding) | model.ip1db_hg_dbm | ≥ -22 dBm | -16.176 | -18.028 (ff_cold) | model (extracted stages) |
| ip1db_lg (binding) | model.ip1db_lg_dbm | ≥ -16 dBm | -6.1848 | -6.8839 (ss_cold) | model (extracted stages) |
| pdc (binding) | dc.pdc_mw | ≤ 24 mW | 12.861 | 12.861 (tt) | extracted |
| vce (binding) | dc.vce_max_v | ≤ 1.5 V | 1.3806 | 1.4569 (ff_hot) | extracted |
| function_tt (binding) | tran.gain_hg_db | ≥ 14 dB | 16.865 | 16.865 (tt) | extracted |
| function (binding) | tran.gain_hg_db | ≥ 14 dB | 16.865 | 14.819 (ss_hot) | extracted |
| startup (binding) | dc.t_on_ns | ≤ 1000 ns | 121.69 | 139.32 (ss_hot) | extracted |
| model_gain (binding) | model.gain_err_db | ≤ 1 dB | 0.0012702 | 0.0027345 (ss_hot) | model (extracted stages) |
| vce_mismatch (binding) | dc.vce_max_v | ≤ 1.5 V |  | 1.3838 (tt sample 2) | extracted |
| gain_mismatch (binding) | sp_hg.gain_db | ≥ 14 dB |  | 16.559 (tt sample 22) | extracted |
| iip3 (stretch) | model.iip3_dbm | ≥ -12 dBm | -6.9039 | -8.4573 (ff_cold) | model (extracted stages) |
| nf_typical (stretch) | noise_hg.nf_db | ≤ 3.5 dB | 3.2363 | 3.2363 (tt) | extracted |

The core's drawn straps are sized for RF current, and the resistance and inductance of each strap between a pin and its device come from its drawn dimensions (`doc/strap_table.rst`, written by `make layout`). The same benches on an RC extraction of the core (`signoff run signoff/lna_rc.toml`, same run) meet the rows of the project's own at every corner: high gain at least 14.90 dB (ss_hot, limit 14 dB), NF at most 4.15 dB (ss_hot, limit 5 dB), S11 at most -11.54 dB (ff_cold, limit -8 dB) and mu at least 1.0094 (ff_cold). With every coil's Q at 10.8 and every strap at 1.3 times its inductance, on the RC extraction, the gain is at least 14.95 dB and mu at least 1.0098. The planted thin base feed (fault base_feed_thin, a 0.24 um Metal2 feed of 4.6 ohm) is caught by nf_hg_rc. The datasheet gives the capacitance-only and RC figures side by side at each corner.

The project adds rows of its own in `signoff/lna.toml`. vce_iref_loss (`dc_iref_loss.vce_max_v`, at most 1.5 V), the highest HBT collector-emitter voltage when IREF is lost for 300 ns while EN is high, is missed at every corner (1.66 V at tt, 1.83 V at ff_hot) and stands in `signoff/pending`; the datasheet requires IREF whenever EN is high. Three rows hold the stage model to the transistors at every corner, each at most 1 dB: ip1db_hg_agreement and ip1db_lg_agreement (the model's input 1 dB point against a power staircase of the whole amplifier that the model bench runs in each mode) and gain_lg_model (the model's low gain against the AC gain). ip1db_lg_agreement (0.87 dB at ff_hot at most) and gain_lg_model (0.012 dB) are met. ip1db_hg_agreement is met at four corners (0.16 to 0.80 dB) and missed at ff_hot with 1.08 dB, and stands in `signoff/pending`. The model's 1 dB point lies above the transistors' at every corner, so ip1db_hg and ip1db_lg are judged on the optimistic side; the transistors' own points are -18.19 dBm at worst in high gain (ff_cold) and -7.41 dBm in low gain (ss_cold). The planted faults are caught: x_divider_to_vcc by vce, reference_chain_tap (the reference chain tapped after its first unit, about 1.6 mA of stack current) by ip1db_hg, emitter_stack_missing by the drawn core's LVS, and base_feed_thin by nf_hg_rc.

The drawn core is signed off by `signoff run signoff/lna_core.toml`: zero DRC errors in the kit's deck, an LVS match, and its own row (gain_hg on the extracted core at every corner, 14.87 dB at ss_hot) give SIGNOFF PASS. The core measures 553 by 203.8 um, 112,701 um² (`lna_core.area_um2` of that run).

That clean-clone run of `.ci/run` took 1851 s of wall time and 12170 s of user CPU time (202.8 CPU-minutes) on 8 cores: 1574 s for `signoff/lna.toml`, 32 s for `signoff/lna_core.toml` and 226 s for `signoff/lna_rc.toml`. That misses the aim of 30 minutes and 160 CPU-minutes. The tone bench was cut to 3 ns and the model's staircases to 7 periods a level. The dc benches, which run 45 times in CI (30 of them mismatch samples), had steps of at most 1 ns in that run, because at 3 and 4 ns they stopped on a time step too small as IREF returns. They now hold a breakpoint every 2 ns for 100 ns after IREF returns and take steps of up to 10 ns elsewhere (see the design failures), which cuts a dc run from 106 to 159 s of user CPU time to 32 to 48 s. CI has not been timed again with them.

The figures at each corner, the RF straps, the ground and its estimates, the floorplan with the coils' outlines, and the bench figures that no row judges are in the datasheet. The crossings of the specification's ranges (`make crossings`, run on this design) are all met.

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
| `make figures`, `make layout-figure` | the datasheet plots from a typical run, and the picture of the layout |
| `make floorplan` | the picture of the core with each coil's outline beside its pins and the leads between them, and the leads' values in `design/leads.spice` and `doc/lead_table.rst`; it fails when another pin lies between one coil's pins, two coil outlines overlap or a lead cannot be placed |
| `make clean` | removes `build/` |

CI runs `.ci/run`, which calls `make test`, `make layout` and `make floorplan`, fails when the committed strap or lead files differ from what those targets write, then runs `signoff run` on each configuration in `signoff/`, and prints each configuration's wall time, `signoff/pending` and the whole wall time.

## Layout of the project

| folder | holds |
|---|---|
| design/ | the circuits, one block a file |
| benches/ | ngspice testbenches; `supplies.spice` holds the supplies and logic drive, `fixture.spice` adds the amplifier and the mixer load for the RF benches; `sweep.toml`, `figures.toml` and `crossings.toml` add runs outside CI |
| lna/ | measurement code (raw reader, S-parameters and mu, noise figure, tone gain, compression staircase, dc figures), the stage model (`model.py`) and its stage benches (`stages.py`), the power sweep comparison, the result tables, the plot generator and the RF strap estimates (`straps.py`) |
| tests/ | pytest tests with known answers; tests/cases/ holds their decks, tests/faults/ the planted faults |
| layout/ | the klayout.db script that draws lna_core, the picture writer, and the floorplan check that also writes the coils' leads |
| signoff/ | lna.toml (the amplifier, kind models), lna_core.toml (the drawn core, kind analog), lna_rc.toml (the RF rows on an RC extraction of the core, kind models), the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and figures |
