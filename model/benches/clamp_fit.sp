* Clamp against the shunt's current
* The macro fed from zero by 0.5 mA, then 1 and 2 mA; each level read over
* its last 4 us, RDY high, the hand-over done.
.include benches/fixture.spice
.include benches/trim_code.spice
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
ISRC 0 VRECT PWL(0 0 10n 0.5m 260u 0.5m 261u 1m 300u 1m 301u 2m 340u 2m)
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref)
.control
tran 20n 340u 0 50n uic
let k = 0
foreach e 260 300 340
  let a = ($e - 4) * 1e-6
  let b = $e * 1e-6
  meas tran vr avg v(vrect) from=$&a to=$&b
  meas tran vo avg v(vout) from=$&a to=$&b
  meas tran vf avg v(xdut.vref) from=$&a to=$&b
  meas tran ry min v(xdut.rdy) from=$&a to=$&b
  echo "vrect_$&k = $&vr"
  echo "vout_$&k = $&vo"
  echo "vref_$&k = $&vf"
  echo "rdy_$&k = $&ry"
  let k = k + 1
end
.endc
