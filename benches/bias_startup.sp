* Reference start-up on a slow rail ramp

* rail ramp behind the reservoir
vsource source 0 pwl(0 0 100u {vdd})
rsource source vrect 2
creservoir vrect 0 200p

* reference, supply current sensed separately
vsense vrect vrect_ref 0
xref vrect_ref 0 vref vset vtrip pbias reference

* regulator stand-in: error amplifier input pair, slew enhancer gate, tail units
xtail_ea tail_ea pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xtail_ea2 tail_ea pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xin_ea sink_ea vset tail_ea tail_ea sg13_hv_pmos w=20u l=8u ng=2
xsink_ea sink_ea sink_ea 0 0 sg13_hv_nmos w=4u l=4u ng=1
xslew sink_ea vset tail_ea tail_ea sg13_hv_pmos w=10u l=2u ng=1

* power-good stand-in: comparator input and tail unit
xtail_pg tail_pg pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xin_pg sink_pg vtrip tail_pg tail_pg sg13_hv_pmos w=10u l=4u ng=1
xsink_pg sink_pg sink_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1

* remaining mirror units, one of them sensed
vunit vrect unit_source 0
xunit unit_drain pbias unit_source unit_source sg13_hv_pmos w=1u l=8u ng=1
xunit_load unit_drain unit_drain 0 0 sg13_hv_nmos w=2u l=4u ng=1
xrest1 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest2 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest3 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest4 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest5 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest6 rest pbias vrect vrect sg13_hv_pmos w=1u l=8u ng=1
xrest_load rest rest 0 0 sg13_hv_nmos w=12u l=4u ng=1

.options method=gear reltol=1e-4
.save v(vref) v(vset) v(vtrip) v(pbias) v(vrect) i(vunit) i(vsense)

.control
set num_threads=1
echo "bias_startup: ramping the rail to its final value"
tran 20n 120u

* check the run reached its end
let last = length(time) - 1
if time[last] < 119.9u
  echo "bias_startup: transient stopped early"
  quit 1
end

* read the settled values
meas tran vref_v avg v(vref) from=115u to=120u
meas tran vset_v avg v(vset) from=115u to=120u
meas tran vtrip_v avg v(vtrip) from=115u to=120u
meas tran ibias avg i(vunit) from=115u to=120u
meas tran iref avg i(vsense) from=115u to=120u
let ibias_ua = ibias * 1e6
let iref_ua = iref * 1e6

echo "vref_v = $&vref_v"
echo "vset_v = $&vset_v"
echo "vtrip_v = $&vtrip_v"
echo "ibias_ua = $&ibias_ua"
echo "iref_ua = $&iref_ua"
.endc

.end
