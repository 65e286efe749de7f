* onset -- the whole macro from zero: +3 dBm carrier switched on at t = 0, 100 uA + 100 pF, code chosen at typical
* Outside CI (make onset; design review R1 and the second review's cases 1-2):
* peak VRECT during onset (1.8 V devices: at most 1.95 V), the time RDY goes
* high, and the turn-on time: from carrier onset until VOUT stays within 2 %
* of 1.20 V. No preset: every node starts at 0 V.
.include cells/nanoharvest.spice
.include benches/lmatch.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param f0=915e6 arf=0.894
VP SP0 0 SIN(0 {arf/2} {f0})
VN SN0 0 SIN(0 {-arf/2} {f0})
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy)
.control
let tp = 1/915e6
* 25 steps a cycle (the chain bench takes 50 for its millivolt figure; here
* the peak and the times are wanted, over a run 370 times longer)
let tstep = tp/25
* 120 us: RDY comes 10-25 us after onset; the limiter's hand-over from its
* coarse clamp to the fine loop then takes 50-100 us
tran $&tstep 120u 0 $&tstep uic
meas tran vrect_peak_v max v(vrect)
meas tran vout_peak_v max v(vout)
meas tran vrect_end_v avg v(vrect) from=115u to=120u
meas tran vout_end_v avg v(vout) from=115u to=120u
meas tran vref_end_v avg v(xdut.vref) from=115u to=120u
let vout_end_err_pct = abs(vout_end_v - 1.2) / 1.2 * 100
echo "vout_end_err_pct = $&vout_end_err_pct"
meas tran t_rdy when v(xdut.rdy)=0.8 rise=1
let err = abs(v(vout) - 1.2) / 1.2
meas tran t_on when err=0.02 cross=last
let ton = t_on * 1e6
let trdy = t_rdy * 1e6
echo "rdy_us = $&trdy"
echo "turn_on_us = $&ton"
.endc
.end
