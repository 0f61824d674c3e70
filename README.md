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

Every figure comes from the schematic. The table is filled from the last sign-off run in CI.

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

