QUAREL line rejection
* Output spread over operating points from 1.5 to 3.0 V rectified at the load current, committed trim code.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice
.param rail=1.5

* rail and load
vsupply supply 0 {rail}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice

.control
option reltol=1e-5 gmin=1e-15

* sweep vectors, made before any analysis so that every plot sees them
let rails = vector(7) * 0.25 + 1.5
let outputs = vector(7)
let ratios = vector(7)
let k = 0

* find the core gate at 2.0 V
* The mismatch draw holds across reset, so the gate found here is the one to hint at every rail.
alterparam rail = 2.0
alterparam vdd = 2.0
reset
op
let found = v(xsupply.xreference.ngate)
echo "core gate at 2.0 V: $&found V"
alterparam hint_ngate = $&found
setplot const

* one operating point per rail, nodesets moved with the rail
while k < 7
  let now = rails[k]
  alterparam rail = $&now
  alterparam vdd = $&now
  reset
  op
  let vo = v(vout)
  let ratio = v(xsupply.vset) / v(vref)
  let offset = 1000 * (v(vfb) - v(xsupply.vset))
  let vset_now = v(xsupply.vset)
  echo "rail $&now V: vout $&vo V, vset $&vset_now V, vset over vref $&ratio, vfb offset $&offset mV"
  set vo = "$&vo"
  set ratio = "$&ratio"
  let outputs[k] = $vo
  let ratios[k] = $ratio
  let k = k + 1
end

* worst spread and worst ratio
let spread = vecmax(outputs) - vecmin(outputs)
let span = rails[6] - rails[0]
let rejection = 20 * log10(span / max(spread, 1e-9))
let spread_mv = 1000 * spread
let deviation = abs(ratios - 0.5)
let worst = ratios[0]
let k = 1
while k < 7
  if deviation[k] gt abs(worst - 0.5)
    let worst = ratios[k]
  end
  let k = k + 1
end
let vlow = outputs[0]
let vhigh = outputs[6]
echo "vout_low_v = $&vlow"
echo "vout_high_v = $&vhigh"
echo "spread_mv = $&spread_mv"
echo "rejection_db = $&rejection"
echo "vset_ratio = $&worst"
.endc
.end
