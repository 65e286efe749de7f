* Start-up from a 1 us ramp
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param vsup=1.6
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* supply: 10 Ohm, 0 -> 1.6 V in 1 us
VSUP VS 0 PWL(0 0 1u {vsup})
RSUP VS VRECT 10
* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy) v(xdut.xbg.x1.va) v(xdut.xbg.x1.vc)
.control
* Final value: VOUT over the run's last 5 us, once it holds within 0.2 %
* over the last 10 us; a run whose VOUT still moves more (a hand-over not
* yet ended) is run again for 400 us and read at its end. Against the
* 145-150 us value of a separately started solution, the 45-50 us value
* moves the figure by at most 0.005 us at tt and ss_cold and 0.075 us at
* ff_hot, where the hand-over is still lifting VRECT (20 mismatch samples
* a corner; design notes, start-up under mismatch).
set final = 0
foreach tstop 50 400
  if $final lt 0.5
    let tstopv = $tstop * 1e-6
    reset
    tran 10n $&tstopv 0 20n
    let t2 = $tstop * 1e-6
    let t1 = t2 - 5e-6
    let t0 = t2 - 10e-6
    meas tran vf avg v(vout) from=$&t1 to=$&t2
    meas tran vomax max v(vout) from=$&t0 to=$&t2
    meas tran vomin min v(vout) from=$&t0 to=$&t2
    let drift = (vomax - vomin) / vf * 100
    if drift lt 0.2
      set final = 1
    end
    echo "run to $tstop us: VOUT $&vf V at the end, moving by $&drift % over the last 10 us"
  end
end
* the started state over the last 5 us: reference in its range, the PNPs
* conducting (V(R1) > 20 mV), VOUT twice VREF within 10 %, VOUT settled
meas tran vref_op avg v(xdut.vref) from=$&t1 to=$&t2
let vr1v = v(xdut.xbg.x1.va) - v(xdut.xbg.x1.vc)
meas tran vr1 avg vr1v from=$&t1 to=$&t2
let ratio = vf / vref_op
let st = (vref_op gt 0.55) and (vref_op lt 0.65) and (vr1 gt 0.02) and (ratio gt 1.8) and (ratio lt 2.2) and ($final gt 0.5)
echo "final_started = $&st"
echo "vout_final_v = $&vf"
* peaks of the start-up (design review R2: recorded at code 31 too)
meas tran vout_peak_v max v(vout)
meas tran vrect_peak_v max v(vrect)
* the ready flag's time from the start of the ramp (-1: never)
let rdy_us = -1
if vecmax(v(xdut.rdy)) gt 0.8
  meas tran t_rdy when v(xdut.rdy)=0.8 rise=1
  let rdy_us = t_rdy * 1e6
end
echo "rdy_us = $&rdy_us"
* settling: the last time VOUT is 2 % from its final value (100: not started)
let err = abs(v(vout) - vf) / vf
let settle = 100
if st gt 0.5
  meas tran tset when err=0.02 cross=last
  let settle = tset * 1e6
end
* row startup
echo "settle_us = $&settle"
.endc
.end
