Carrier onset from zero
.include benches/carrier_onset.spice

* no operating point is solved (uic), so KLU serves: 15 % faster
.options klu
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy)
.control
let tp = 1/915e6
* 16 steps a cycle: peaks and times, not millivolts (against 25 steps,
* tt, first 25 us: peak VRECT within 0.1 mV, RDY and turn-on within 30 ns)
let tstep = tp/16
* no preset: every node starts at 0 V
tran $&tstep 200u 0 $&tstep uic
meas tran vrect_peak_v max v(vrect)
meas tran vout_peak_v max v(vout)
meas tran vrect_end_v avg v(vrect) from=195u to=200u
meas tran vout_end_v avg v(vout) from=195u to=200u
meas tran vref_end_v avg v(xdut.vref) from=195u to=200u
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
