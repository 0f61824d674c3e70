QUAREL quiescent current
* Whole macro on its undriven coil, rail held at vdd, no load.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/link.spice

* coil with no carrier, rail, trim code 0
xlink rfp rfn link drive=0
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
xquarel rfp rfn vrect vout pg 0 0 0 0 0 quarel

.control
option method=gear reltol=1e-4
tran 100n 200u
meas tran iq avg i(vsupply) from=180u to=200u
let iq_ua = -1e6 * iq
echo "iq_ua = $&iq_ua"
meas tran vout_end avg v(vout) from=180u to=200u
echo "vout_v = $&vout_end"
.endc
.end
