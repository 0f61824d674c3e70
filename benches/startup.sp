QUAREL start-up
* Carrier onset at 1.2 times the minimum drive with a 10 uA load, from a dead macro.
.include circuits/quarel.spice
.include benches/link.spice
.include benches/trim_ties.spice


* link, macro, off-macro parts
xlink rfp rfn link drive={1.2 * drive_min} ton=10n trise=20n
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 10u
xquarel rfp rfn vrect vout pg t0 t1 t2 t3 0 quarel
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}

.control
option method=gear reltol=1e-4
save v(vrect) v(vout) v(pg)
tran 0.1n 6u 0 0.1n uic

* last moment out of the 8% band or with power good low
let out = v(vout)
let good = (abs(out / 1.1 - 1) < 0.08) & (v(pg) > 0.5 * out)
let t = time
let n = length(t)
let last = 0
let i = 0
while i < n
  if good[i] < 0.5
    let last = t[i]
  end
  let i = i + 1
end
let time_us = 1e6 * (last - 10n)
let overshoot = 100 * (vecmax(out) / 1.1 - 1)
meas tran vrect_end avg v(vrect) from=5u to=6u
echo "time_us = $&time_us"
echo "overshoot_pct = $&overshoot"
echo "vrect_v = $&vrect_end"
.endc
.end
