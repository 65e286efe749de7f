* Blocks fed from a supply: VREF, VOUT and each block's current
* 1.6 V through 10 Ohm from a 1 us ramp, held 220 us (start-up and the
* limiter's hand-over), then a staircase; each level read over its last 4 us.
.include benches/fixture.spice
.include benches/trim_code.spice
VSUP VS 0 PWL(0 0 1u 1.6 220u 1.6 221u 1.75 250u 1.75 251u 1.45 280u 1.45 281u 1.3 310u 1.3
+ 311u 1.2 340u 1.2 341u 1.1 370u 1.1 371u 1.05 400u 1.05 401u 1.0 430u 1.0)
RSUP VS VRECT 10
* a sense on each block's supply
VIBG VRECT BGV 0
VILDO VRECT LDOV 0
VILIM VRECT LIMV 0
XBG BGV VREF IB_LDO IB_LIM RDY T4 T3 T2 T1 T0 0 bandgap
XLDO LDOV VREF VOUT IB_LDO 0 ldo
XLIM LIMV VREF IB_LIM RDY 0 limiter
* wire loads of the top level
CWVREF VREF 0 30f
CWIBL IB_LDO 0 20f
CWIBM IB_LIM 0 20f
CWRDY RDY 0 20f
CWVOUT VOUT 0 50f
CL VOUT 0 100p
RLOAD VOUT 0 {rl}
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(vref) v(rdy) vibg#branch vildo#branch vilim#branch
.control
tran 20n 430u 0 50n
let k = 0
foreach e 220 250 280 310 340 370 400 430
  let a = ($e - 4) * 1e-6
  let b = $e * 1e-6
  meas tran vr avg v(vrect) from=$&a to=$&b
  meas tran vo avg v(vout) from=$&a to=$&b
  meas tran vf avg v(vref) from=$&a to=$&b
  meas tran ib avg vibg#branch from=$&a to=$&b
  meas tran il avg vildo#branch from=$&a to=$&b
  meas tran im avg vilim#branch from=$&a to=$&b
  meas tran ry min v(rdy) from=$&a to=$&b
  echo "vrect_$&k = $&vr"
  echo "vout_$&k = $&vo"
  echo "vref_$&k = $&vf"
  echo "ibg_$&k = $&ib"
  echo "ildo_$&k = $&il"
  echo "ilim_$&k = $&im"
  echo "rdy_$&k = $&ry"
  let k = k + 1
end
.endc
