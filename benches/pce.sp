PCE at 0 dBm into 10 kOhm
* storage preset near its settled level (extracted layout at tt)
.include benches/lmatch.spice
.param f0=915e6 vpre=2.53
VP OCP 0 sin(0 0.316 {f0})
VN OCN 0 sin(0 -0.316 {f0})
RSP OCP SP 25
RSN OCN SN 25
XM SP SN MP MN lmatch
* 0 V senses for the power into the rectifier's ports
VIP MP RFP 0
VIN MN RFN 0
XR RFP RFN VRECT 0 rectifier
RL VRECT 0 10k
.ic v(VRECT)={vpre} v(xr.S1)={0.334*vpre} v(xr.S2)={0.669*vpre}
.control
save VRECT RFP RFN vip#branch vin#branch xr.S1 xr.S2
tran 10.9p 327.9n 0 10.9p
let tp = 1/915e6
let t1 = 200*tp
let t2 = 300*tp
let t4 = 210*tp
let t3 = 290*tp
let pout = v(VRECT)*v(VRECT)/10k
let pin = v(RFP)*vip#branch + v(RFN)*vin#branch
let vd = v(RFP)-v(RFN)
let wt = 2*3.14159265358979*915e6*time
let vdc = vd*cos(wt)
let vds = vd*sin(wt)
meas tran poutm avg pout from=$&t1 to=$&t2
meas tran pinm avg pin from=$&t1 to=$&t2
meas tran vmean avg v(VRECT) from=$&t1 to=$&t2
meas tran vstart avg v(VRECT) from=$&t1 to=$&t4
meas tran vend avg v(VRECT) from=$&t3 to=$&t2
meas tran vc avg vdc from=$&t1 to=$&t2
meas tran vs avg vds from=$&t1 to=$&t2
meas tran s1m avg v(xr.S1) from=$&t1 to=$&t2
meas tran s2m avg v(xr.S2) from=$&t1 to=$&t2
* pce, pce_stretch: mean output power over cycles 201-300 / 1 mW available
let pce_pct = 100*poutm/1e-3
* output power over power into the rectifier's ports
let pce_rect_pct = 100*poutm/pinm
* Rin at the carrier: fundamental of V(RFP)-V(RFN) by Fourier over the 100
* cycles (V1 = 2 |mean(vd exp(-j w t))|), all port power taken as fundamental
let v1 = 2*sqrt(vc^2+vs^2)
let rin_ohm = v1^2/(2*pinm)
* match loss: 1 - power into rectifier / available
let match_loss_pct = 100*(1-pinm/1e-3)
* VRECT slope over the window: mean of cycles 291-300 less 201-210, per 90 cycles
let vrect_slope_v_per_us = (vend-vstart)/(90*tp)/1e6
let vrect_mean_v = vmean
let s1_ratio = s1m/vmean
let s2_ratio = s2m/vmean
echo "pce_pct = $&pce_pct"
echo "pce_rect_pct = $&pce_rect_pct"
echo "rin_ohm = $&rin_ohm"
echo "match_loss_pct = $&match_loss_pct"
echo "vrect_slope_v_per_us = $&vrect_slope_v_per_us"
echo "vrect_mean_v = $&vrect_mean_v"
echo "s1_ratio = $&s1_ratio"
echo "s2_ratio = $&s2_ratio"
echo "vin_peak_v = $&v1"
.endc
.end
