* Reference start-up on a slow rail ramp and a fast rail step

* load VSET, VTRIP and PBIAS as the other blocks do
.subckt bias_loads VRECT VSS VSET VTRIP PBIAS UNIT
* stand in for the regulator's input pair, slew enhancer and eight units
xtail_ea1 tail_ea PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xtail_ea2 tail_ea PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xin_ea sink_ea VSET tail_ea tail_ea sg13_hv_pmos w=16u l=2u ng=4
xslew_ea sink_ea VSET tail_ea tail_ea sg13_hv_pmos w=4u l=2u ng=1
xsink_ea sink_ea sink_ea VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xrest1 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xrest2 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xrest3 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xrest4 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xrest5 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xrest6 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
* stand in for the comparator's input and four units
xtail_pg1 tail_pg PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xtail_pg2 tail_pg PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xtail_pg3 tail_pg PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xin_pg sink_pg VTRIP tail_pg tail_pg sg13_hv_pmos w=20u l=5u ng=2
xsink_pg sink_pg sink_pg VSS VSS sg13_hv_nmos w=4u l=6u ng=1
xrest7 rest PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
* stand in for the limiter's unit, fed from UNIT so that its current can be sensed
xunit unit_drain PBIAS UNIT UNIT sg13_hv_pmos w=1u l=8u ng=1
xunit_load unit_drain unit_drain VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xrest_load rest rest VSS VSS sg13_hv_nmos w=12u l=4u ng=1
.ends bias_loads

* ramp one rail slowly behind the source resistance and reservoir
vsource source 0 pwl(0 0 100u {vdd})
rsource source vrect 2
creservoir vrect 0 200p
vsense vrect vrect_ref 0
xref vrect_ref 0 vref vset vtrip pbias reference
vunit vrect unit_source 0
xloads vrect 0 vset vtrip pbias unit_source bias_loads

* step a second copy on its own rail
vstep step_source 0 pwl(0 0 1u {vdd})
rstep step_source vrect_step 2
cstep vrect_step 0 200p
xref_step vrect_step 0 vref_step vset_step vtrip_step pbias_step reference
xloads_step vrect_step 0 vset_step vtrip_step pbias_step vrect_step bias_loads

.options method=gear reltol=1e-4
.save v(vref) v(vset) v(vtrip) i(vunit) i(vsense) v(vref_step) v(vset_step) v(vtrip_step)

.control
set num_threads=1
echo "bias_startup: ramping one rail over 100 us and stepping the other in 1 us"
tran 10n 120u

* check the run reached its end
let last = length(time) - 1
if time[last] < 119.9u
  echo "bias_startup: transient stopped early"
  quit 1
end

* read the settled values of the ramp
meas tran vref_v avg v(vref) from=115u to=120u
meas tran vset_v avg v(vset) from=115u to=120u
meas tran vtrip_v avg v(vtrip) from=115u to=120u
meas tran ibias avg i(vunit) from=115u to=120u
meas tran iref avg i(vsense) from=115u to=120u
let ibias_ua = ibias * 1e6
let iref_ua = iref * 1e6

* find when the stepped VREF enters its 1% band for good
meas tran vref_final avg v(vref_step) from=110u to=120u
let points = length(time)
let index = vector(points)
let vref_out = (abs(v(vref_step)/vref_final - 1) gt 0.01) * index
let vref_last = vecmax(vref_out)
if vref_last >= last
  echo "bias_startup: stepped VREF never settled"
  quit 1
end
let vref_settle = time[vref_last + 1]
let vref_settle_us = vref_settle * 1e6

* find when VSET over VREF enters 0.5 within 1% for good
let ratio = v(vset_step) / (v(vref_step) + 1e-6)
let vset_out = (abs(ratio/0.5 - 1) gt 0.01) * index
let vset_last = vecmax(vset_out)
if vset_last >= last
  echo "bias_startup: stepped VSET never settled"
  quit 1
end
let vset_settle_us = time[vset_last + 1] * 1e6

* read VSET over VREF 2 us after VREF settles
let probe = vref_settle + 2u
meas tran vset_probe find v(vset_step) at=$&probe
meas tran vref_probe find v(vref_step) at=$&probe
let vset_ratio_2us = vset_probe / vref_probe

* read VTRIP over VSET at the end
meas tran vset_final avg v(vset_step) from=110u to=120u
meas tran vtrip_final avg v(vtrip_step) from=110u to=120u
let vtrip_ratio = vtrip_final / vset_final

echo "vref_v = $&vref_v"
echo "vset_v = $&vset_v"
echo "vtrip_v = $&vtrip_v"
echo "ibias_ua = $&ibias_ua"
echo "iref_ua = $&iref_ua"
echo "vref_settle_us = $&vref_settle_us"
echo "vset_ratio_2us = $&vset_ratio_2us"
echo "vset_settle_us = $&vset_settle_us"
echo "vtrip_ratio = $&vtrip_ratio"
.endc

.end
