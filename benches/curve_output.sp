QUAREL output curves
* VOUT against load at three rails and against the rail at two loads, from DC sweeps at the committed trim code.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice
.param iload=10u

* rail and load
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply

xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice

.control
option reltol=1e-5 gmin=1e-15

* rail sweeps at 10 uA, from 2.0 V down to 1.2 V and up to 3.0 V
* These run on the default hints, before the gate search below. With the hints moved to that gate the sweep at 0.5 mA
* lost convergence at ss_cold, and so did steps of 20 mV between 1.4 and 1.2 V.
alterparam vdd = 2.0
alterparam iload = 10e-6
reset
dc vsupply 2.0 1.2 -0.01
wrdata rail_10u_down.data v(vrect) v(vout)
let last = length(v(vout)) - 1
let low = v(vout)[last]
echo "vout_1v2_10ua_v = $&low"
reset
dc vsupply 2.0 3.0 0.01
wrdata rail_10u_up.data v(vrect) v(vout)

* rail sweeps at 0.5 mA
alterparam iload = 500e-6
reset
dc vsupply 2.0 1.2 -0.01
wrdata rail_500u_down.data v(vrect) v(vout)
let last = length(v(vout)) - 1
let low = v(vout)[last]
echo "vout_1v2_500ua_v = $&low"
reset
dc vsupply 2.0 3.0 0.01
wrdata rail_500u_up.data v(vrect) v(vout)

* find the core gate at 2.0 V and 10 uA
alterparam vdd = 2.0
alterparam iload = 10e-6
reset
op
let found = v(xsupply.xreference.ngate)
let ratio = v(xsupply.vset) / v(vref)
let gate = v(xsupply.xregulator.xcore.gate)
echo "core gate at 2.0 V: $&found V"
echo "vset_ratio = $&ratio"
echo "pass_gate_v = $&gate"
alterparam hint_ngate = $&found

* load sweeps at 1.5, 2.0 and 3.0 V
* Each sweep starts from the hints moved to its rail, as in the loop bench. A nested sweep that stepped the rail from
* 2.0 V fell back to transient operating points at ss_cold, because each block jumps from 0.5 mA back to 10 uA.
alterparam vdd = 1.5
reset
dc iload 10e-6 500e-6 10e-6
wrdata load_1v5.data v(vout)
let last = length(v(vout)) - 1
let span = 1000 * (v(vout)[0] - v(vout)[last])
let ratio = v(xsupply.vset)[0] / v(vref)[0]
echo "load_regulation_1v5_mv = $&span"
echo "vset_ratio_1v5 = $&ratio"

alterparam vdd = 2.0
reset
dc iload 10e-6 500e-6 10e-6
wrdata load_2v0.data v(vout)
let last = length(v(vout)) - 1
let span = 1000 * (v(vout)[0] - v(vout)[last])
echo "load_regulation_2v0_mv = $&span"

alterparam vdd = 3.0
reset
dc iload 10e-6 500e-6 10e-6
wrdata load_3v0.data v(vout)
let last = length(v(vout)) - 1
let span = 1000 * (v(vout)[0] - v(vout)[last])
let ratio = v(xsupply.vset)[0] / v(vref)[0]
echo "load_regulation_3v0_mv = $&span"
echo "vset_ratio_3v0 = $&ratio"
.endc
.end
