Rectifier device stress at carrier onset
.include benches/carrier_onset.spice

.save v(vout) v(vrect) v(xdut.rdy) v(xdut.xrect.x1p) v(xdut.xrect.x1n)
+ v(xdut.xrect.x2p) v(xdut.xrect.x2n) v(xdut.xrect.x3p) v(xdut.xrect.x3n)
+ v(xdut.xrect.s1) v(xdut.xrect.s2) v(rfp) v(rfn)

.control
let tp = 1/915e6
let tstep = tp/25

* the first 30 us from zero: the peak, RDY and the start of the hand-over
tran $&tstep 30u 0 $&tstep uic
meas tran vrect_peak_v max v(vrect)
* RDY's time from the carrier's start (-1: not within the window; at
* ss_cold and +3 dBm it rises at about 31 us)
let rdy_us = -1
if vecmax(v(xdut.rdy)) gt 0.8
  meas tran t_rdy when v(xdut.rdy)=0.8 rise=1
  let rdy_us = t_rdy * 1e6
end
echo "rdy_us = $&rdy_us"
let ta = 0
let tb = 30u
.endc
.include benches/stress_pairs.spice
.end
