QUAREL rail limiter
* Limiter alone on a swept DC rail, biased by its own reference.

* rail behind the source resistance and reservoir
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p

* reference and limiter, limiter pin sensed
xref vrect 0 vref vset vtrip pbias reference
vsense vrect limiter_rail 0
xlimiter limiter_rail 0 vref pbias limiter

.save v(supply) v(vrect) v(vref) v(xlimiter.gate) i(vsense) @n.xlimiter.xmshunt.nsg13_hv_nmos[ids]

.control
set num_threads=1
echo "limiter: sweeping the rail from 1.0 to 3.3 V"
dc vsupply 1.0 3.3 5m

* check the sweep reached its end
let last = length(v(supply)) - 1
if v(supply)[last] < 3.29
  echo "limiter: sweep stopped early"
  quit 1
end

* read the idle values at 2.0 V
let shunt = @n.xlimiter.xmshunt.nsg13_hv_nmos[ids]
meas dc shunt_a find shunt at=2.0
meas dc limiter_a find i(vsense) at=2.0
meas dc vref_v find v(vref) at=2.0
let shunt_ua = 1e6 * shunt_a
let limiter_ua = 1e6 * limiter_a

* stop on a dead reference
if vref_v < 0.5
  echo "limiter: reference did not start"
  quit 1
end

* find the rail where the shunt takes 10 uA and 1 mA
meas dc rail_10ua_v find v(vrect) when shunt=10u
meas dc rail_1ma_v find v(vrect) when shunt=1m
let clamp_span_mv = 1000 * (rail_1ma_v - rail_10ua_v)

echo "shunt_ua = $&shunt_ua"
echo "limiter_ua = $&limiter_ua"
echo "clamp_span_mv = $&clamp_span_mv"
.endc

.end
