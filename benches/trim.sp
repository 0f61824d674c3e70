QUAREL trim search
* Output at every trim code, 27 C, 2.0 V rail, 100 uA, nominal die.
.include circuits/quarel.spice
.include circuits/regulator.spice
.include benches/trim_ties.spice
.temp 27
.param vdd=2.0 iload=100u code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0

* rail and load
vsupply supply 0 {vdd}
rsupply supply vrect 1
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
xsupply vrect 0 vout pg vfb vfb t0 t1 t2 t3 vref pbias supply
xties vrect 0 t0 t1 t2 t3 trim_ties bit0={code_bit0} bit1={code_bit1} bit2={code_bit2} bit3={code_bit3}
.include benches/nodesets.spice

.control
option reltol=1e-5 gmin=1e-15
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  alterparam code_bit0 = $&b0
  alterparam code_bit1 = $&b1
  alterparam code_bit2 = $&b2
  alterparam code_bit3 = $&b3
  reset
  op
  let vo = v(vout)
  echo "vout_code$&code = $&vo"
  let code = code + 1
end
.endc
.end
