* PCE curve fixture

* differential 50 Ohm source, arf peak open circuit
.param f0=915e6 arf=0.632 vpre=2.53 fs1=0.346 fs2=0.684 hold=0
VP OCP 0 sin(0 {arf/2} {f0})
VN OCN 0 sin(0 {-arf/2} {f0})
RSP OCP SP 25
RSN OCN SN 25
XM SP SN MP MN lmatch

* 0 V senses for the power into the rectifier's ports
VIP MP RFP 0
VIN MN RFN 0
XR RFP RFN VRECT 0 rectifier

* load: 10 kOhm (hold 0), or VRECT held at the 1.85 V clamp (hold 1)
RL VRECT 0 {hold > 0.5 ? 1e12 : 10k}
RH VRECT VH {hold > 0.5 ? 1m : 1e12}
VHOLD VH 0 1.85

* storage preset near its settled level
.ic v(VRECT)={vpre} v(xr.s1)={fs1*vpre} v(xr.s2)={fs2*vpre}
.save v(VRECT) v(RFP) v(RFN) vip#branch vin#branch vhold#branch v(xr.s1) v(xr.s2)
