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

The table below is made by `python3 -m quarel.results build/signoff/quarel/spec/values.csv` from the sign-off run of CI on a clean clone (`signoff run signoff/quarel.toml`, 2026-12-23). Each figure is the worst over the row's points at that corner. The rectifier and the regulator core are simulated from their extracted layouts (Magic, capacitance only, the rectifier's fingers joined by `make extract`), and the limiter, reference, trim divider and power good from their schematics with estimated wire loads. A row marked missed is listed in signoff/pending with its reason.

RESULTS_TABLE

The untrimmed output error is printed by the regulation bench beside the trimmed one (untrimmed_error_pct, codes 7 and 8 averaged): UNTRIMMED.

The drawn cells have configurations of their own, which CI also runs: signoff/rectifier.toml (DRC, LVS and rectifier_efficiency on the extracted rectifier) and signoff/regulator_core.toml (DRC, LVS and phase_margin on the extracted core). DRAWN_RESULTS

A schematic run of every row beside the extracted one has not been made for the present circuits. The figures of the schematic-only CI run of 2026-12-22 are superseded by the reference and limiter changes since.

| Layout | Size | Picture |
|---|---|---|
| rectifier | 227.0 x 126.2 um | doc/layout-rectifier.png |
| regulator_core | 131.8 x 207.9 um | doc/layout-regulator_core.png |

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
| `make extract` | extracts the rectifier and joins its fingers into build/extracted/rectifier_joined.spice, which both configurations simulate |
| `make pictures` | renders the two layouts into doc/layout-*.png |
| `make crossings` | runs each block's shortest testbench at the crossing corners of benches/crossings.toml |
| `.ci/run` | the CI job: tests, sign-off of every configuration, then the open items |

To run one testbench at one corner while you work, use `signoff sim signoff/quarel.toml BENCH --corner tt`.

The last CI run on a clean clone took 1769 s (30 minutes) on 8 cores, most of it the 10 us carrier-gap runs and the 360 mismatch operating points.
