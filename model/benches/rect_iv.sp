* Rectifier output current against VRECT
* VRECT held by the bench; S1 and S2 preset at their settled shares.
* param arf (V peak, open circuit, differential); VRECT 0.8, 1.4 and 2.0 V
.include benches/lmatch.spice
.param f0=915e6 vr=1.4
VP SP0 0 SIN(0 {arf/2} {f0})
VN SN0 0 SIN(0 {-arf/2} {f0})
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch
XR RFP RFN VRECT 0 rectifier
VR VRECT 0 {vr}
.ic v(xr.S1)={0.346*vr} v(xr.S2)={0.684*vr}
.control
save vr#branch
let tp = 1/915e6
let ta = 100*tp
let tb = 150*tp
let k = 0
foreach v 0.8 1.4 2.0
  alterparam vr = $v
  reset
  * 150 cycles: the mean over cycles 101-150 is within 0.1 % of 251-300
  tran 21.86p 164n 0 21.86p
  meas tran iv avg vr#branch from=$&ta to=$&tb
  let iout = iv
  echo "iout_$&k = $&iout"
  echo "vrect_$&k = $v"
  let k = k + 1
end
.endc
