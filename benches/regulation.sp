QUAREL regulation
* Output error at the committed trim code, settled from power-up on a DC rail.
.include circuits/quarel.spice
.include benches/trim_ties.spice

* rail and load
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 pwl(0 0 1u {iload})
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}

.control
option method=gear reltol=1e-4
save v(vout) v(vfb) v(pg) v(xsupply.vtrip)

* trimmed output after 100 us, with the drift between the last two 10 us windows
tran 50n 100u uic
meas tran vo avg v(vout) from=90u to=100u
meas tran vo_prev avg v(vout) from=80u to=90u
meas tran vfb_end avg v(vfb) from=90u to=100u
meas tran vtrip_end avg v(xsupply.vtrip) from=90u to=100u
meas tran pg_min min v(pg) from=90u to=100u
let error = 100 * (vo / 1.1 - 1)
let drift = 1000 * abs(vo - vo_prev)
let margin = 1000 * (vfb_end - vtrip_end)
let pg_high = pg_min > 0.5 * vo
echo "vout_v = $&vo"
echo "error_pct = $&error"
echo "drift_mv = $&drift"
echo "pg_margin_mv = $&margin"
echo "pg_high = $&pg_high"

* untrimmed output, between codes 7 and 8
alterparam trim0 = 1
alterparam trim1 = 1
alterparam trim2 = 1
alterparam trim3 = 0
reset
tran 50n 100u uic
meas tran v7 avg v(vout) from=90u to=100u
set code7 = "$&v7"
alterparam trim0 = 0
alterparam trim1 = 0
alterparam trim2 = 0
alterparam trim3 = 1
reset
tran 50n 100u uic
meas tran v8 avg v(vout) from=90u to=100u
let untrimmed = 100 * (($code7 + v8) / 2 / 1.1 - 1)
echo "untrimmed_error_pct = $&untrimmed"
.endc
.end
