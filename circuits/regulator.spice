* Linear regulator

* drawn core and schematic divider
.subckt regulator VRECT VSS VSET FB VFB VOUT TRIM0 TRIM1 TRIM2 TRIM3 PBIAS
xcore VRECT VSS VSET FB VOUT PBIAS regulator_core
xdivider VRECT VSS VOUT VFB TRIM0 TRIM1 TRIM2 TRIM3 trim_divider
.ends regulator
