* Reference and LDO of one mismatch sample
* The bandgap and the LDO from a 10 Ohm supply ramped in 1 us, 10 uA on
* VOUT (the model's LDO gain is the light-load one); each run settles
* 40 us and reads over 36-40 us. At 27 C and 1.6 V: codes 16, 17, 18, 20,
* 24 and 0 (the bit steps). Code 16 at 1.45 and 1.75 V (the line terms) and
* at -20 and 85 C (the temperature terms).
.param b4=1 b3=0 b2=0 b1=0 b0=0 vs=1.6
VS vs 0 pwl(0 0 1u {vs})
RS vs vrect 10
VP4 p4 0 {1.2*b4}
VP3 p3 0 {1.2*b3}
VP2 p2 0 {1.2*b2}
VP1 p1 0 {1.2*b1}
VP0 p0 0 {1.2*b0}
RP4 p4 t4 10k
RP3 p3 t3 10k
RP2 p2 t2 10k
RP1 p1 t1 10k
RP0 p0 t0 10k
* limiter bias load
XPM im im vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB vrect vref ib_ldo im rdy t4 t3 t2 t1 t0 0 bandgap
XL vrect vref vout ib_ldo 0 ldo
* wire loads of the top level
CWVREF vref 0 30f
CWIBL ib_ldo 0 20f
CWVOUT vout 0 50f
CL vout 0 100p
RL vout 0 120k
.save v(vref) v(vout) v(vrect) v(rdy)
.control
option temp = 27

* codes at 27 C, 1.6 V
let k = 0
foreach c 16 17 18 20 24 0
  let bb4 = floor($c/16)
  let bb3 = floor($c/8) - 2*floor($c/16)
  let bb2 = floor($c/4) - 2*floor($c/8)
  let bb1 = floor($c/2) - 2*floor($c/4)
  let bb0 = $c - 2*floor($c/2)
  alterparam b4 = $&bb4
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  reset
  tran 50n 40u
  meas tran vf avg v(vref) from=36u to=40u
  meas tran ry min v(rdy) from=36u to=40u
  echo "code_$&k = $c"
  echo "vref_code_$&k = $&vf"
  echo "rdy_code_$&k = $&ry"
  let k = k + 1
end

* code 16 over the supply at 27 C
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
let k = 0
foreach v 1.45 1.6 1.75
  alterparam vs = $v
  reset
  tran 50n 40u
  meas tran vr avg v(vrect) from=36u to=40u
  meas tran vf avg v(vref) from=36u to=40u
  meas tran vo avg v(vout) from=36u to=40u
  meas tran ry min v(rdy) from=36u to=40u
  echo "vrect_line_$&k = $&vr"
  echo "vref_line_$&k = $&vf"
  echo "vout_line_$&k = $&vo"
  echo "rdy_line_$&k = $&ry"
  let k = k + 1
end

* code 16 over temperature at 1.6 V
alterparam vs = 1.6
reset
let k = 0
foreach t -20 27 85
  option temp = $t
  tran 50n 40u
  meas tran vf avg v(vref) from=36u to=40u
  meas tran ry min v(rdy) from=36u to=40u
  echo "temp_$&k = $t"
  echo "vref_temp_$&k = $&vf"
  echo "rdy_temp_$&k = $&ry"
  let k = k + 1
end
.endc
