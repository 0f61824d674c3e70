# QUAREL

QUAREL is a wirelessly powered supply macro for a medical implant in IHP SG13G2. A gate cross-coupled CMOS rectifier in sg13_hv devices turns the 100 MHz voltage on the implant's receiver coil into a rail of 1.5 to 3.0 V (VRECT). A self-biased reference, an error amplifier and a PMOS pass device make a trimmed 1.1 V rail (VOUT) of up to 0.5 mA, and a comparator asserts PG once VOUT reaches 95% of its trimmed value. A shunt limiter keeps the link from lifting VRECT to where a device would pass the kit's 3.0 V.

```
 coil 12 nH || 211 pF
   RFP, RFN --> rectifier --> VRECT (200 pF off-macro)
                                |-> limiter (shunts VRECT above about 2.55 V)
                                |-> reference (VREF, VSET, VTRIP, PBIAS)
                                |-> regulator (error amplifier, pass device, trimmed divider) --> VOUT (100 pF off-macro)
                                |-> power_good (VFB against VTRIP) --> PG
```

## Cells

| Cell | Ports | File |
|---|---|---|
| rectifier | RFP RFN VRECT VSS | circuits/rectifier.spice |
| limiter | VRECT VSS VREF PBIAS | circuits/limiter.spice |
| reference | VRECT VSS VREF VSET VTRIP PBIAS | circuits/reference.spice |
| regulator_core | VRECT VSS VSET FB VOUT PBIAS | circuits/regulator_core.spice |
| trim_divider | VRECT VSS VOUT VFB TRIM0 TRIM1 TRIM2 TRIM3 | circuits/trim_divider.spice |
| power_good | VRECT VSS VOUT VFB VTRIP PBIAS PG | circuits/power_good.spice |
| regulator (level above the core and the divider) | VRECT VSS VSET FB VFB VOUT TRIM0 TRIM1 TRIM2 TRIM3 PBIAS | circuits/regulator.spice |
| quarel (top level, FB joined to VFB) | RFP RFN VRECT VOUT PG TRIM0 TRIM1 TRIM2 TRIM3 VSS | circuits/quarel.spice |

TRIM pins are static inputs tied to VRECT or VSS. Code 0 gives 0.9 times 1.1 V and code 15 gives 1.1 times 1.1 V in steps of 1.33%. The code of each process corner is chosen once at 27 C, 2.0 V and 100 uA and kept in quarel/tables/trim.toml, which `make trim-table` regenerates. The minimum drive (the source amplitude of the link that gives about 1.52 V rectified at 0.5 mA at tt) is kept in quarel/tables/drive.toml, which `make minimum-drive` regenerates.

## Results

Every figure below comes from the schematic, in the sign-off run of CI on a clean clone (`signoff run signoff/quarel.toml`, 2026-12-22). Each gives the worst value over tt, ss_cold and ff_hot and the row's points, unless a corner is named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| rectifier_efficiency (2.0 V, 0.5 mA) | at least 50% | 80.76% (84.75% tt, 84.91% ss_cold) | ff_hot | met |
| rectifier_efficiency_stretch | at least 65% at tt | 84.75% | tt | met |
| output_accuracy (after trim, 1.5 and 3.0 V, 10 uA and 0.5 mA) | within 8% | -0.36% (range -0.36 to +0.21%) | ss_cold, 1.5 V, 0.5 mA | met |
| output_accuracy_mismatch (mean and 3 sigma of 30 samples) | within 8% | -5.79% (range -5.79 to +4.70%) | ss_cold, 3.0 V, 0.5 mA | met |
| untrimmed output error beside it (codes 7 and 8 averaged, nominal die) | within 9%, so that trim can center it | -0.91% tt, +3.21% ss_cold, -4.68% ff_hot | | printed, not a row |
| line_rejection | at least 34 dB | 57.2 dB | ff_hot, 10 uA | met |
| phase_margin (lowest over every crossing) | at least 45 deg | 72.6 deg, crossing near 300 kHz | ff_hot, 1.5 V, 10 uA | met |
| startup_time (1.2 times minimum drive, 10 uA) | at most 5 us | 3.82 us (2.13 tt, 2.08 ff_hot) | ss_cold | met |
| reference_startup | 0.7 to 1.1 V | 0.856 V | ff_hot, 1.5 V | met |
| quiescent_current (2.0 V, no carrier) | at most 20 uA | 11.0 uA | tt | met |
| quiescent_current_stretch | at most 10 uA | 11.0 uA | tt | missed (stretch) |
| chain_minimum_drive | within 8% | -0.05% | tt | met |
| minimum_drive (3.757 V of drive) | 1.50 to 1.55 V | 1.520 V | tt | met |
| chain_regulation (1.2 times minimum drive, 0.5 mA) | within 8% | -0.20% tt, +0.02% ff_hot | ss_cold not measured | open |
| model_agreement | within 5% | no model yet | | open |
| trim_table (project) | 0 | 0 (codes tt 8, ss_cold 5, ff_hot 11) | | met |
| vset_ratio, power_good_asserted, loop_operating_point (project) | | 0.5, 1, -0.36% | | met |
| load_step_error (project) | within 8% | -2.83% | ss_cold, 1.5 V | met |
| device_voltage_rectifier (project) | at most 3.0 V | 2.24 V | ss_cold | met |
| device_voltage_startup (project) | at most 3.0 V | 2.62 V | ss_cold | met |
| device_voltage_overdrive (project, twice minimum drive) | at most 3.0 V | 3.29 V (3.14 tt, 3.07 ss_cold) | ff_hot | open |
| carrier_gap_error (project) | within 8% | -3.56% | tt, 1 us gap, 0.5 mA | open, ss_cold not measured |
| carrier_gap_power_good (project) | 0 | 1 at 0.5 mA | tt and ff_hot | open |

signoff/pending gives the reason for each open row and lists the parts not yet built: the Verilog-A model, the layouts, the planted faults, the crossings run and the datasheet. The drawn-cell configurations (signoff/rectifier.toml and signoff/regulator_core.toml) come with the layouts.

## Tools

You need ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at tt, ss_cold and ff_hot. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole chain at the typical corner from the link (minimum drive, 1.2 times minimum drive, start-up) and prints its figures |
| `make test` | installs the Python packages and runs the tests |
| `make signoff` | runs `signoff run signoff/quarel.toml` |
| `make trim-table`, `make minimum-drive` | regenerate the committed trim codes and minimum drive |
| `.ci/run` | the CI job: tests, sign-off of every configuration, then the open items |

To run one testbench at one corner while you work, use `signoff sim signoff/quarel.toml BENCH --corner tt`.

The last CI run on a clean clone took 1769 s (30 minutes) on 8 cores, most of it the 10 us carrier-gap runs and the 360 mismatch operating points.
