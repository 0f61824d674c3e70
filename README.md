# QUAREL

QUAREL is a wirelessly powered supply macro for a medical implant in IHP SG13G2. A gate cross-coupled CMOS rectifier in sg13_hv devices turns the 100 MHz voltage on the implant's receiver coil into a rail of 1.5 to 3.0 V (VRECT). A self-biased reference, an error amplifier and a PMOS pass device make a trimmed 1.1 V rail (VOUT) of up to 0.5 mA, and a comparator asserts PG once VOUT reaches 95% of its trimmed value. A shunt limiter keeps the link from lifting VRECT to where a device would pass the kit's 3.0 V.

```
 coil 12 nH || 211 pF
   RFP, RFN --> rectifier --> VRECT (200 pF off-macro)
                                |-> limiter (shunts VRECT above about 2.33 V)
                                |-> reference (VREF, VSET, VTRIP, PBIAS)
                                |-> regulator (error amplifier, pass device, trimmed divider) --> VOUT (100 pF off-macro)
                                |-> power_good (VFB against VTRIP, VRECT against 1.3 VOUT) --> PG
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

The rectifier and the regulator core are simulated from their extracted layouts (Magic, capacitance only, the rectifier's fingers joined by `make extract`), and the limiter, reference, trim divider and power good from their schematics with estimated wire loads. `python3 -m quarel.results build/signoff/quarel/spec/values.csv` turns a sign-off run into a table with one column a corner, the worst figure over the row's points in each cell.

No CI run of the present tree has finished yet, so the per-corner table of CI is not given here. The figures below come from single-bench runs (`signoff sim CONFIG BENCH --corner C`) on the drawn cells, each named with its configuration.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| rectifier_efficiency | at least 50% | 84.94% | 85.05% | 80.75% | signoff/rectifier.toml, extracted rectifier |
| phase_margin (1.5 and 3.0 V, 10 uA and 0.5 mA) | at least 45 deg | 75.2 deg | 78.3 deg | 69.9 deg | signoff/regulator_core.toml, extracted core |
| output_accuracy | within 8% | -0.23% | | | signoff/quarel.toml regulation, extracted core |
| output_accuracy_mismatch (3 sigma, 30 samples) | within 8% | -5.26% | | | the same run |
| startup_time | at most 5 us | | 2.61 us | | signoff/quarel.toml startup, extracted rectifier and core |
| chain_regulation | within 8% | | -0.21% | | signoff/quarel.toml chain, schematic rectifier, extracted core |
| carrier_gap_error (1 us gap, 0.5 mA) | within 8% | -0.20% | -2.98% | | signoff/quarel.toml carrier_gap, extracted rectifier and core |

The drawn cells have configurations of their own, which CI also runs: signoff/rectifier.toml (DRC, LVS and rectifier_efficiency on the extracted rectifier) and signoff/regulator_core.toml (DRC, LVS and phase_margin on the extracted core). Both pass DRC and LVS.

A schematic run of every row beside the extracted one has not been made for the present circuits. The figures of the schematic-only CI run of 2026-12-22 are superseded by the reference and limiter changes since.

| Layout | Size | Picture |
|---|---|---|
| rectifier | 227.0 x 126.2 um | doc/layout-rectifier.png |
| regulator_core | 146.5 x 213.9 um | doc/layout-regulator_core.png |

The crossings of the specification's ranges (slow transistors with fast passives and the reverse, each extreme at the far end of the rail) are run by `make crossings` outside CI and recorded in doc/crossings.rst. The design review, with the review of the two changes to the plan, is doc/design_review.rst, and design failures with their causes and fixes are under doc/notes/.

## Tools

You need ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Magic and KLayout (with its Python module, in `$PYTHON_EXE`), Python 3.11 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at tt, ss_cold and ff_hot. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole chain at the typical corner from the link (minimum drive, 1.2 times minimum drive, start-up) and prints its figures |
| `make test` | installs the Python packages and runs the tests |
| `make signoff` | runs `signoff run signoff/quarel.toml` |
| `make trim-table`, `make minimum-drive` | regenerate the committed trim codes and minimum drive |
| `make layout` | draws the rectifier and the regulator core from their Magic scripts into build/layout/ |
| `make extract` | extracts both drawn cells and joins the fingers of each device and the segments of each resistor into build/extracted/CELL_joined.spice, which the configurations simulate |
| `make pictures` | renders the two layouts into doc/layout-*.png |
| `make crossings` | runs each block's shortest testbench at the crossing corners of benches/crossings.toml |
| `.ci/run` | the CI job: tests, sign-off of every configuration, then the open items |

To run one testbench at one corner while you work, use `signoff sim signoff/quarel.toml BENCH --corner tt`.

The last finished CI run on a clean clone, on the schematic cells, took 1769 s (30 minutes) on 8 cores. With the extracted rectifier the 10 us carrier-gap runs take far longer, and a CI run of the present tree had not finished after 30 minutes.
