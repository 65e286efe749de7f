* Start-up from a 1 us ramp
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.include benches/started.spice
.param vsup=1.6 s0=0
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* supply: 10 Ohm, 0 -> 1.6 V in 1 us (s0 = 1 holds it at 1.6 V for the operating point)
VSUP VS 0 PWL(0 {s0*vsup} 1u {vsup})
RSUP VS VRECT 10
* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy) v(xdut.xbg.x1.va) v(xdut.xbg.x1.vc)
.control
* the verified started solution (benches/started.spice)
alterparam s0=1
reset
tran 50n 150u 0 50n
meas tran vf avg v(vout) from=145u to=150u
meas tran vref_op avg v(xdut.vref) from=145u to=150u
let vr1v = v(xdut.xbg.x1.va) - v(xdut.xbg.x1.vc)
meas tran vr1 avg vr1v from=145u to=150u
let st = (vref_op gt 0.55) and (vref_op lt 0.65) and (vr1 gt 0.02)
echo "final_started = $&st"
echo "vout_final_v = $&vf"
* kept as variables: vectors stay with their run's plot
set vfinal = "$&vf"
set started = "$&st"
* the start-up from zero
alterparam s0=0
reset
tran 10n 100u 0 20n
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
let err = abs(v(vout) - $vfinal) / $vfinal
let n = length(err)
let ef = err[n-1] * 100
echo "vout_end_dev_pct = $&ef"
if (ef lt 2) and ($started gt 0.5)
  meas tran tset when err=0.02 cross=last
  let settle = tset * 1e6
else
  let settle = 100
end
* row startup
echo "settle_us = $&settle"
.endc
.end
