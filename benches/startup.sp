QUAREL start-up
* Carrier onset at drive_factor times the minimum drive with a 10 uA load, from a dead macro.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/link.spice
.include benches/trim_ties.spice

* link, macro, off-macro parts
xlink rfp rfn link drive={drive_factor * drive_min} ton=10n trise=20n
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 10u
xquarel rfp rfn vrect vout pg t0 t1 t2 t3 0 quarel
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}

.control
option method=gear reltol=1e-4
save v(rfp) v(rfn) v(vrect) v(vout) v(pg)
+ v(xquarel.xrectifier.gn1) v(xquarel.xrectifier.gn2) v(xquarel.xrectifier.gp1) v(xquarel.xrectifier.gp2)
+ v(xquarel.xlimiter.gate) @n.xquarel.xlimiter.xmshunt.nsg13_hv_nmos[ids]
echo "startup: carrier onset"
tran 0.1n 6u 0 0.1n uic
let last = length(time) - 1
if time[last] < 5.999u
  echo "startup: transient stopped early"
  quit 1
end
wrdata startup.data v(vrect) v(vout) v(pg)

* find the last moment out of the 8% band or with power good low
let out = v(vout)
let good = (abs(out / 1.1 - 1) lt 0.08) and (v(pg) gt 0.5 * out)
let tvec = time
let outside = vecmax((1 - good) * tvec)
let time_us = 1e6 * (outside - 10n)
let overshoot = 100 * (vecmax(out) / 1.1 - 1)

* measure the settled rail and the limiter
meas tran vrect_end avg v(vrect) from=5.5u to=6u
meas tran vout_end avg v(vout) from=5.5u to=6u
meas tran shunt_end avg @n.xquarel.xlimiter.xmshunt.nsg13_hv_nmos[ids] from=5.5u to=6u
let vrect_peak = vecmax(v(vrect))
let limiter_ua = 1e6 * shunt_end
let vout_error = 100 * (vout_end / 1.1 - 1)

* take device voltages over the whole run, onset included
let rail = v(vrect)
let gate_n1 = v(xquarel.xrectifier.gn1)
let gate_n2 = v(xquarel.xrectifier.gn2)
let gate_p1 = v(xquarel.xrectifier.gp1)
let gate_p2 = v(xquarel.xrectifier.gp2)
let gate_shunt = v(xquarel.xlimiter.gate)
let list = vector(18)
* rectifier main pairs: gate-source, gate-drain, drain-source
let list[0] = vecmax(abs(gate_n1))
let list[1] = vecmax(abs(gate_n2))
let list[2] = vecmax(abs(gate_p1 - rail))
let list[3] = vecmax(abs(gate_p2 - rail))
let list[4] = vecmax(abs(gate_n1 - v(rfp)))
let list[5] = vecmax(abs(gate_n2 - v(rfn)))
let list[6] = vecmax(abs(gate_p1 - v(rfp)))
let list[7] = vecmax(abs(gate_p2 - v(rfn)))
let list[8] = vecmax(abs(v(rfp)))
let list[9] = vecmax(abs(v(rfn)))
let list[10] = vecmax(abs(v(rfp) - rail))
let list[11] = vecmax(abs(v(rfn) - rail))
* clamp pairs
let list[12] = vecmax(abs(gate_n2 - gate_n1))
let list[13] = vecmax(abs(gate_p2 - gate_p1))
* limiter shunt
let list[14] = vecmax(abs(gate_shunt))
let list[15] = vecmax(abs(rail - gate_shunt))
* pass device, whose gate stays between VSS and the rail
let list[16] = vecmax(abs(rail))
let list[17] = vecmax(abs(rail - v(vout)))
let device_v_max = vecmax(list)

echo "time_us = $&time_us"
echo "overshoot_pct = $&overshoot"
echo "vout_error_pct = $&vout_error"
echo "vrect_v = $&vrect_end"
echo "vrect_max_v = $&vrect_peak"
echo "limiter_ua = $&limiter_ua"
echo "device_v_max = $&device_v_max"
.endc
.end
