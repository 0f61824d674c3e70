QUAREL line rejection
* Rail swept from 1.5 to 3.0 V at the load current, committed trim code.
.include circuits/quarel.spice
.include benches/trim_ties.spice

* rail and load
vsupply supply 0 2.0
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice

.control
option reltol=1e-5 gmin=1e-15
dc vsupply 1.5 3.0 0.05

* worst output spread over the sweep
let rail = v(vrect)
let out = v(vout)
let spread = vecmax(out) - vecmin(out)
let span = rail[length(rail) - 1] - rail[0]
let rejection = 20 * log10(span / spread)
let vlow = out[0]
let vhigh = out[length(out) - 1]
echo "vout_low_v = $&vlow"
echo "vout_high_v = $&vhigh"
let spread_mv = 1000 * spread
echo "spread_mv = $&spread_mv"
echo "rejection_db = $&rejection"
.endc
.end
