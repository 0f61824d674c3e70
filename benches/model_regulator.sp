QUAREL regulator for the model fit
* Supply on a DC rail at two loads, each swept down from 2.0 V through dropout.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice
.param iload={load_light}

* rail and loads
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice
.csparam heavy = {load_heavy}

.control
option reltol=1e-5 gmin=1e-15
set wr_singlescale
set wr_vecnames

* sweep the rail down from 2.0 V at each load
* Each point starts from the one before, so the hints only have to hold at 2.0 V, as in the regulation bench.
alterparam vdd = 2.0
reset
dc vsupply 2.0 1.25 -0.025
wrdata model_regulator_light.dat v(vrect) v(vout) i(vsupply) v(pg) v(xsupply.vset) v(vref)
echo "model_regulator: light load written"
alterparam iload = $&heavy
reset
dc vsupply 2.0 1.25 -0.025
wrdata model_regulator_heavy.dat v(vrect) v(vout) i(vsupply) v(pg) v(xsupply.vset) v(vref)
echo "model_regulator: heavy load written"
.endc
.end
