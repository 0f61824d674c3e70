QUAREL trim search
* Output at every trim code, 27 C, 2.0 V rail, 100 uA, nominal die.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice
.temp 27
.param vdd=2.0 iload=100u trim0=0 trim1=0 trim2=0 trim3=0

* rail and load
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={trim0} bit1={trim1} bit2={trim2} bit3={trim3}
.include benches/nodesets.spice

.control
option reltol=1e-5 gmin=1e-15

* find the core gate, then hint it at every code
op
let found = v(xsupply.xreference.ngate)
echo "core gate: $&found V"
alterparam hint_ngate = $&found

* one operating point per code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  alterparam trim0 = $&b0
  alterparam trim1 = $&b1
  alterparam trim2 = $&b2
  alterparam trim3 = $&b3
  reset
  op
  let vo = v(vout)
  echo "vout_code$code = $&vo"
end
.endc
.end
