QUAREL model on the link
* Verilog-A model of the macro at the minimum drive and 0.5 mA at VOUT, from a settled start.
.include benches/link.spice

* fitted model, instance nquarel on rfp rfn vrect vout pg and ground
* The model bench writes this file in the run folder, with the line that loads build/model/quarel.osdi.
.include quarel_model.spice

* link and off-macro parts
xlink rfp rfn link drive={drive_min} ton=0 trise=1n
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
.ic v(vrect)={vrect_start}

* The tank of Q 40 loses amplitude to the integration error at 0.1 ns steps (about 4% of the rail with gear),
* so the model runs at 0.02 ns with the trapezoidal rule, within 0.05% of a converged run.
.tran 0.02n 4u 0 0.02n

.control
option method=trap reltol=1e-4
save v(vrect) v(vout) v(pg)
run

* settled figures over the last microsecond, 100 whole cycles
meas tran vrect_avg avg v(vrect) from=3u to=4u
meas tran vrect_early avg v(vrect) from=3u to=3.5u
meas tran vrect_late avg v(vrect) from=3.5u to=4u
meas tran vout_avg avg v(vout) from=3u to=4u
meas tran pg_min min v(pg) from=3u to=4u
let drift = 1000 * abs(vrect_late - vrect_early)
let pg_high = pg_min gt 0.5 * vout_avg
echo "vrect_v = $&vrect_avg"
echo "vout_v = $&vout_avg"
echo "drift_mv = $&drift"
echo "pg_high = $&pg_high"
.endc
.end
