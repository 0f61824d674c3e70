QUAREL carrier gap
* Settled macro at 1.2 times the minimum drive, the carrier stopped for {gap}, then restored.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/link.spice
.include benches/trim_ties.spice
.param tgap_start=1.5u
* The rail starts near where it settles at 1.2 times the minimum drive, so 1.5 us of carrier settles the macro.
.param vrect_start={iload > 100u ? 1.95 : 2.45}

* link, macro, off-macro parts
xlink rfp rfn link drive={1.2 * drive_min} ton=0 trise=20n toff={tgap_start} tgap={gap}
creservoir vrect 0 200p
cload vout 0 100p
* The load stops drawing below about 0.1 V as a real one does. An ideal sink would drive VOUT about 0.9 V below VSS
* during a long gap at 0.5 mA, onto the junctions of the output devices, and the macro would then restart from there.
* The knee is smooth, because a kinked one stalled the 10 us gap at VOUT near 0 V.
bload vout 0 i = {iload} * 0.5 * (1 + tanh((v(vout) - 0.1) / 0.03))
xquarel rfp rfn vrect vout pg t0 t1 t2 t3 0 quarel
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.ic v(vrect)={vrect_start}
.include benches/nodesets.spice
.include benches/macro_nodesets.spice
vgap_probe gap_probe 0 {gap}
rgap_probe gap_probe 0 1meg
.csparam rail_start = {vrect_start}
.csparam gap_start = {tgap_start}
* The step bound lets the steps grow while the carrier is off, and truncation error sets them while it runs.
.tran 0.1n {tgap_start + gap + 5u} 0 0.5n

.control
option method=gear reltol=1e-4

* hint the supply core at the starting rail
set target = "$&rail_start"
alterparam vdd = $target
reset
save v(vrect) v(vout) v(pg) v(gap_probe)
run
let gap = v(gap_probe)[0]
let tgap = gap_start
let tend = tgap + gap + 5u - 1n

* settling before the gap
let tsettled = tgap - 0.5u
meas tran vout_settled find v(vout) at=$&tsettled
meas tran vout_gap find v(vout) at=$&tgap
meas tran vrect_gap find v(vrect) at=$&tgap
let settle_drift = 1000 * (vout_gap - vout_settled)
echo "settle_drift_mv = $&settle_drift"
echo "vrect_gap_v = $&vrect_gap"

* figures after the carrier returns
let treturn = tgap + gap + 20n
meas tran vout_peak max v(vout) from=$&treturn to=$&tend
let tlate = tend - 0.5u
meas tran vout_late avg v(vout) from=$&tlate to=$&tend
meas tran vrect_low min v(vrect) from=$&tgap to=$&treturn
let gap_overshoot = 100 * (vout_peak / 1.1 - 1)
let gap_error = 100 * (vout_late / 1.1 - 1)

* power good high while the output is far low
let wrong = (v(pg) gt 0.5) and (v(vout) lt 0.9 * 1.1)
let pg_wrong = vecmax(wrong)
echo "gap_overshoot_pct = $&gap_overshoot"
echo "gap_error_pct = $&gap_error"
echo "vrect_low_v = $&vrect_low"
echo "pg_wrong = $&pg_wrong"
.endc
.end
