QUAREL regulation
* Output error at the committed trim code, and untrimmed from codes 7 and 8, from converged operating points on a DC rail.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice

* rail and load
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply

xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice
.csparam rail = {vdd}

.control
option reltol=1e-5 gmin=1e-15
set target = "$&rail"

* find the core gate and the output at 2.0 V
* The mismatch draw holds across reset, so the gate found here is the one to hint at the target rail.
alterparam vdd = 2.0
reset
op
let found = v(xsupply.xreference.ngate)
let settled = v(vout)
echo "core gate at 2.0 V: $&found V"
alterparam hint_ngate = $&found
alterparam hint_out = $&settled
alterparam vdd = $target
reset

* trimmed operating point
op
let vo = v(vout)
let error = 100 * (vo / 1.1 - 1)
let ratio = v(xsupply.vset) / v(vref)
let margin = 1000 * (v(vfb) - v(xsupply.vtrip))
let pg_high = v(pg) gt 0.5 * vo
echo "vout_v = $&vo"
echo "error_pct = $&error"
echo "vset_ratio = $&ratio"
echo "pg_margin_mv = $&margin"
echo "pg_high = $&pg_high"
let gate = v(xsupply.xregulator.xcore.gate)
let ready = v(xsupply.xregulator.xcore.ready)
echo "pass_gate_v = $&gate"
echo "ready_v = $&ready"

* untrimmed output, codes 7 and 8 averaged
* The loop holds the selected tap at VFB, so code k would give VOUT times VFB over tap k of this divider.
let vout7 = vo * v(vfb) / v(xsupply.xregulator.xdivider.tap7)
let vout8 = vo * v(vfb) / v(xsupply.xregulator.xdivider.tap8)
let untrimmed = 100 * ((vout7 + vout8) / 2 / 1.1 - 1)
echo "untrimmed_error_pct = $&untrimmed"
.endc
.end
