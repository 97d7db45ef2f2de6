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

The coils are lumped models (Q of 12 at 24.125 GHz from an RL ladder, k = 0.7 within each transformer) outside the drawn core. The core `lna_core` holds every active part of the five blocks.

| file | block |
|---|---|
| design/input_stage.spice | Q1 (two Nx=6), emitter ballast RE1 with its RF bypass, base feed and cold-end bypass |
| design/gain_step.spice | cap_cmim, rppd shunt and sg13_lv switch at the first base |
| design/stage2.spice | Q2 (two Nx=4), CX and the damped bypass at X, both split to GND and VCC, base feed |
| design/output_match.spice | DC block into the mixer load and the supply bypass |
| design/bias.spice | beta-helper mirror, VB2 string, X hold divider, enable sequencing |
| design/coils.spice | lumped coils and transformers |
| design/lna_core.spice | the drawn core |
| design/lna.spice | top: core, coils and estimated wire loads |

## Results

Every figure below comes from the schematic: the core is not drawn yet, and the model is not built yet. The figures were made by `signoff run signoff/lna.toml` on this commit, at the five corners of the specification (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, for the mismatch rows, 30 fixed-seed samples at tt. The table is written by `python3 -m lna.results summary` from that run's `build/signoff/lna/spec/values.csv`. The run's verdict is SIGNOFF OPEN, because the rows in `signoff/pending` are not met yet.

| row | figure | limit | typical | worst (where) | from |
|---|---|---|---|---|---|
| gain_hg (binding) | sp_hg.gain_db | ≥ 14 dB | 16.864 | 14.629 (ss_hot) | schematic |
| nf_hg (binding) | noise_hg.nf_db | ≤ 5 dB | 2.8663 | 3.6154 (ss_hot) | schematic |
| s11_hg (binding) | sp_hg.s11_db | ≤ -8 dB | -19.549 | -11.231 (ff_cold) | schematic |
| mu_hg (binding) | sp_hg.mu_min | ≥ 1 | 1.0102 | 1.0084 (ff_cold) | schematic |
| mu_lg (binding) | sp_lg.mu_min | ≥ 1 | 1.0102 | 1.0084 (ff_cold) | schematic |
| gain_lg (binding) | sp_lg.gain_db | ≥ 4 and ≤ 8 dB | 5.7803 | 6.5343 (ff_cold) | schematic |
| ip1db_hg (binding) | model.ip1db_hg_dbm | ≥ -22 dBm | not measured | | |
| ip1db_lg (binding) | model.ip1db_lg_dbm | ≥ -16 dBm | not measured | | |
| pdc (binding) | dc.pdc_mw | ≤ 24 mW | 12.923 | 12.923 (tt) | schematic |
| vce (binding) | dc.vce_max_v | ≤ 1.5 V | 1.3682 | 1.4485 (ff_hot) | schematic |
| function_tt (binding) | tran.gain_hg_db | ≥ 14 dB | 16.823 | 16.823 (tt) | schematic |
| function (binding) | tran.gain_hg_db | ≥ 14 dB | 16.823 | 14.585 (ss_hot) | schematic |
| startup (binding) | dc.t_on_ns | ≤ 1000 ns | 117.4 | 134.95 (ss_hot) | schematic |
| model_gain (binding) | model.gain_err_db | ≤ 1 dB | not measured | | |
| vce_mismatch (binding) | dc.vce_max_v | ≤ 1.5 V |  | 1.3761 (tt sample 11) | schematic |
| gain_mismatch (binding) | sp_hg.gain_db | ≥ 14 dB |  | 16.627 (tt sample 11) | schematic |
| iip3 (stretch) | model.iip3_dbm | ≥ -12 dBm | not measured | | |
| nf_typical (stretch) | noise_hg.nf_db | ≤ 3.5 dB | 2.8663 | 2.8663 (tt) | schematic |

The project adds one row of its own, vce_iref_loss (`dc_iref_loss.vce_max_v`, at most 1.5 V): the highest HBT collector-emitter voltage when IREF is lost for 300 ns while EN is high. It is missed at every corner (1.72 V at tt, 1.88 V at ff_hot) and stands in `signoff/pending`, and the datasheet requires IREF whenever EN is high. The figures at each corner, and the bench figures that no row judges, are in the datasheet.

## Tools and set-up

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Python 3.11 and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. The Python packages are numpy and scikit-rf (with pytest for the tests), installed by the Makefile.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | installs the Python packages and runs every bench of the amplifier at the typical corner through `signoff sim` |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |

Other targets are `make signoff` (the whole sign-off run over corners and mismatch, as CI runs it), `make figures` (the datasheet plots from a typical run) and `make clean`. CI runs `.ci/run`, which calls `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and its wall time.

## Layout of the project

| folder | holds |
|---|---|
| design/ | the circuits, one block a file |
| benches/ | ngspice testbenches; `fixture.spice` holds the supplies, logic drive and mixer load shared by the RF benches |
| lna/ | measurement code (raw reader, S-parameters and mu, noise figure, tone gain, dc figures) and the plot generator |
| tests/ | pytest tests with known answers; tests/cases/ holds their decks, tests/faults/ the planted faults |
| signoff/ | lna.toml, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and figures |
