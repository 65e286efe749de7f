* Reference against code and temperature
.param b4=1 b3=0 b2=0 b1=0 b0=0
VS vs 0 pwl(0 0 1u 1.6)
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
* LDO and limiter bias loads
XPL il il vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM im im vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
CL vref 0 30f
XB vrect vref il im rdy t4 t3 t2 t1 t0 0 bandgap
.save v(vref) v(rdy)
.control
let tc = $temp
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
  meas tran vf avg v(vref) from=38u to=40u
  meas tran ry min v(rdy) from=38u to=40u
  echo "code_$&k = $c"
  echo "vref_code_$&k = $&vf"
  echo "rdy_code_$&k = $&ry"
  let k = k + 1
end
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
let k = 0
foreach t -20 27 85
  option temp = $t
  tran 50n 40u
  meas tran vf avg v(vref) from=38u to=40u
  meas tran ry min v(rdy) from=38u to=40u
  echo "temp_$&k = $t"
  echo "vref_temp_$&k = $&vf"
  echo "rdy_temp_$&k = $&ry"
  let k = k + 1
end
.endc
