QUAREL whole chain
* Whole macro on the link at drive_factor times the minimum drive, from a settled start.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/link.spice
.include benches/trim_ties.spice

* link, macro, off-macro parts
xlink rfp rfn link drive={drive_factor * drive_min} ton=0 trise=1n
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xquarel rfp rfn vrect vout pg t0 t1 t2 t3 0 quarel
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.ic v(vrect)={vrect_start}
.include benches/nodesets.spice
.include benches/macro_nodesets.spice
.csparam rail_start = {vrect_start}

.control
option method=gear reltol=1e-4
save v(vrect) v(vout) v(pg) v(xquarel.xsupply.xreference.ngate)
set target = "$&rail_start"

* find the core gate at 2.0 V
* A short transient gives the operating point with the rail held by its initial condition, which op would not.
alterparam vdd = 2.0
alterparam vrect_start = 2.0
reset
tran 0.1n 0.2n
let found = v(xquarel.xsupply.xreference.ngate)[0]
echo "core gate at 2.0 V: $&found V"
alterparam hint_ngate = $&found
alterparam vdd = $target
alterparam vrect_start = $target
reset

tran 0.1n 4u 0 0.1n

* settled figures over the last microsecond
meas tran vrect_avg avg v(vrect) from=3u to=4u
meas tran vout_avg avg v(vout) from=3u to=4u
meas tran vout_prev avg v(vout) from=2u to=3u
meas tran vout_max max v(vout) from=3u to=4u
meas tran vout_min min v(vout) from=3u to=4u
meas tran pg_min min v(pg) from=3u to=4u
let vout_error = 100 * (vout_avg / 1.1 - 1)
let ripple = 1000 * (vout_max - vout_min)
let drift = 1000 * abs(vout_avg - vout_prev)
let pg_high = pg_min gt 0.5 * vout_avg
echo "vrect_v = $&vrect_avg"
echo "vout_v = $&vout_avg"
echo "vout_error_pct = $&vout_error"
echo "ripple_mv = $&ripple"
echo "drift_mv = $&drift"
echo "pg_high = $&pg_high"
.endc
.end
