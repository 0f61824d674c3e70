# QUAREL

QUAREL is a wirelessly powered supply macro for a medical implant in IHP SG13G2. A gate cross-coupled CMOS rectifier in sg13_hv devices turns the 100 MHz voltage on the implant's receiver coil into a rail of 1.5 to 3.0 V (VRECT). A self-biased reference, an error amplifier and a PMOS pass device make a trimmed 1.1 V rail (VOUT) of up to 0.5 mA, and a comparator asserts PG once VOUT reaches 95% of its trimmed value.

```
 coil 12 nH || 211 pF
   RFP, RFN --> rectifier --> VRECT (200 pF off-macro)
                                |-> reference (VREF, VSET, VTRIP, PBIAS)
                                |-> regulator (error amplifier, pass device, divider, TRIM[3:0]) --> VOUT (100 pF off-macro)
                                |-> power_good (VFB against VTRIP) --> PG
```

## Status

The design is a first cut. The reference has been simulated at every corner. A first-cut regulator regulates at tt, 2.0 V and 0.5 mA (1.1003 V at code 9, a 100 us power-up transient run outside the project with a stand-in comparator), and it is not yet judged by sign-off because power good is not built. Every figure below comes from the schematic.

| Figure | Value | Run |
|---|---|---|
| VREF after a 100 us rail ramp, tt, 1.5 V | 0.8935 V | `signoff sim signoff/quarel.toml bias_startup --corner tt`, schematic |
| VREF after a 100 us rail ramp, tt, 3.0 V | 0.8937 V | same run, schematic |
| reference_startup row, tt, ss_cold, ff_hot | met | `signoff run signoff/quarel.toml`, schematic |

Every other row is unmet because its blocks are not built yet. signoff/pending lists each one with its reason.

## Tools

You need ngspice with the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole chain at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests |
| `make signoff` | runs `signoff run signoff/quarel.toml` |
| `.ci/run` | the CI job: tests, sign-off of every configuration, then the pending list |

`make` fails until the regulator and power good exist, because the chain benches need them.

The last CI run on a clean clone took 14 s, almost all of it the sign-off of the reference bench.
