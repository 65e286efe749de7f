* Brown-out of VRECT
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.include benches/started.spice
.param vsup={vdd} s0=0
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* supply: 10 Ohm, up in 1 us to the corner's input, dip to 0.8 V from
* 100 us to 110 us with 1 us edges (100 us: after the limiter's hand-over
* from its coarse clamp)
VSUP VS 0 PWL(0 {s0*vsup} 1u {vsup} 100u {vsup} 101u 0.8 110u 0.8 111u {vsup})
RSUP VS VRECT 10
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
alterparam s0=0
reset
tran 20n 220u 0 50n
meas tran rdy_before find v(xdut.rdy) at=99u
meas tran rdy_dip min v(xdut.rdy) from=102u to=110u
meas tran rdy_after find v(xdut.rdy) at=220u
meas tran vend find v(vout) at=220u
let err = abs(vend - $vfinal) / $vfinal * 100
if $started lt 0.5
  let err = 100
end
echo "vout_err_pct = $&err"
.endc
.end
