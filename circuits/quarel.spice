* QUAREL top level

* reference, regulator and power good
* FB and VFB stay apart here, so that the loop bench can break the loop.
.subckt supply VRECT VSS VOUT PG FB VFB TRIM0 TRIM1 TRIM2 TRIM3 VREF PBIAS
xreference VRECT VSS VREF VSET VTRIP PBIAS reference
xregulator VRECT VSS VSET FB VFB VOUT TRIM0 TRIM1 TRIM2 TRIM3 PBIAS regulator
xpower_good VRECT VSS VOUT VFB VTRIP PBIAS PG power_good
xwire_vout VOUT VSS cparasitic c=20f
xwire_vset VSET VSS cparasitic c=5f
xwire_vtrip VTRIP VSS cparasitic c=5f
xwire_vref VREF VSS cparasitic c=10f
xwire_pbias PBIAS VSS cparasitic c=10f
xwire_vfb VFB VSS cparasitic c=5f
.ends supply

* whole macro
* The limiter sits outside the supply, so that the DC benches can hold the rail at 3.0 V.
.subckt quarel RFP RFN VRECT VOUT PG TRIM0 TRIM1 TRIM2 TRIM3 VSS
xrectifier RFP RFN VRECT VSS rectifier
xlimiter VRECT VSS VREF PBIAS limiter
xsupply VRECT VSS VOUT PG VFB VFB TRIM0 TRIM1 TRIM2 TRIM3 VREF PBIAS supply
xwire_vrect VRECT VSS cparasitic c=20f
.ends quarel
