QUAREL overstress
* Whole macro at drive_factor times the minimum drive and 10 uA, from carrier onset, with the limiter holding the rail.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/link.spice
.include benches/trim_ties.spice
.param drive_factor=2.0

* drive the macro through the link
xlink rfp rfn link drive={drive_factor * drive_min} ton=10n trise=20n
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 10u
xquarel rfp rfn vrect vout pg t0 t1 t2 t3 0 quarel
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}

.control
option method=gear reltol=1e-4
save v(rfp) v(rfn) v(vrect) v(vout)
+ v(xquarel.xrectifier.gn1) v(xquarel.xrectifier.gn2) v(xquarel.xrectifier.gp1) v(xquarel.xrectifier.gp2)
+ v(xquarel.xlimiter.gate) @n.xquarel.xlimiter.xmshunt.nsg13_hv_nmos[ids]
echo "overstress: carrier onset"
tran 0.1n 4u 0 0.1n uic

* measure the settled rail and shunt current
meas tran vrect_end avg v(vrect) from=3.5u to=4u
meas tran shunt_end avg @n.xquarel.xlimiter.xmshunt.nsg13_hv_nmos[ids] from=3.5u to=4u
meas tran vrect_peak max v(vrect)
meas tran vout_peak max v(vout)
let limiter_ua = 1e6 * shunt_end

* average the rail over 100 ns windows in the last 0.5 us, to show that the loop does not ring
let window_lo = 10
let window_hi = -10
let start = 3.5u
repeat 5
  meas tran window avg v(vrect) from=$&start to=$&start+100n
  if window < window_lo
    let window_lo = window
  end
  if window > window_hi
    let window_hi = window
  end
  let start = start + 100n
end
let settle_mv = 1000 * (window_hi - window_lo)

* take device voltages over the whole run, onset included
let rail = v(vrect)
let gate_n1 = v(xquarel.xrectifier.gn1)
let gate_n2 = v(xquarel.xrectifier.gn2)
let gate_p1 = v(xquarel.xrectifier.gp1)
let gate_p2 = v(xquarel.xrectifier.gp2)
let gate_shunt = v(xquarel.xlimiter.gate)
let list = vector(24)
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
let list[14] = vecmax(abs(gate_p1 - rail))
let list[15] = vecmax(abs(gate_p2 - rail))
* limiter shunt
let list[16] = vecmax(abs(gate_shunt))
let list[17] = vecmax(abs(rail - gate_shunt))
let list[18] = vecmax(abs(rail))
* pass device bound
let list[19] = vecmax(abs(rail - v(vout)))
let list[20] = vecmax(abs(rail))
let list[21] = list[0]
let list[22] = list[1]
let list[23] = list[16]
let device_v_max = vecmax(list)

echo "vrect_v = $&vrect_end"
echo "vrect_max_v = $&vrect_peak"
echo "device_v_max = $&device_v_max"
echo "limiter_ua = $&limiter_ua"
echo "vout_max_v = $&vout_peak"
echo "settle_mv = $&settle_mv"
.endc
.end
