Rectifier device stress in the whole chain
* The chain bench is included whole (fixture, presets, its run); this deck
* adds the +6 dBm preset and reads every terminal pair over cycles 201-300.
.include benches/chain.sp

* the rectifier's mean output current at the 1.85 V clamp for the preset:
* at +6 dBm from a rectifier-alone run with VRECT held, S1 and S2 preset,
* cycles 201-300, extracted (859 uA tt, 817 uA ss_cold, 893 uA ff_hot);
* at +3 dBm the chain's own values
.param ipre={arf > 1 ? (vdd < 1.5 ? 817u : (vdd > 1.7 ? 893u : 859u)) : (vdd < 1.5 ? 488u : (vdd > 1.7 ? 551u : 523u))}

.save v(xdut.xrect.x1p) v(xdut.xrect.x1n) v(xdut.xrect.x2p) v(xdut.xrect.x2n)
+ v(xdut.xrect.x3p) v(xdut.xrect.x3n) v(xdut.xrect.s1) v(xdut.xrect.s2) v(rfp) v(rfn)

.control
let tps = 1/915e6
let ta = 200*tps
let tb = 300*tps
.endc
.include benches/stress_pairs.spice
.end
