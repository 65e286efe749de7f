* Start-up from a 1 ms ramp
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.include benches/started.spice
.param vsup={vdd} s0=0
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* supply: 10 Ohm, 0 -> vdd in 1 ms (s0 = 1 holds it at vdd for the operating point)
VSUP VS 0 PWL(0 {s0*vdd} 1m {vdd})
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
* the slow ramp
alterparam s0=0
reset
tran 1u 1.05m 0 0.5u
meas tran vend find v(vout) at=1.05m
let err = abs(vend - $vfinal) / $vfinal * 100
if $started lt 0.5
  let err = 100
end
* row startup_slow
echo "vout_err_pct = $&err"
.endc
.end
