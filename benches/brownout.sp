* brownout -- VRECT dips from 1.6 V to 0.8 V for 10 us; the reference must re-arm, 100 uA
* Outside CI (make brownout). Prints VOUT's deviation from the started
* operating point 50 us after the dip ends, and RDY before, in and after it.
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.include benches/started.spice
.param vsup=1.6 s0=0
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* supply: 10 Ohm, up in 1 us, dip to 0.8 V from 40 us to 50 us with 1 us edges
VSUP VS 0 PWL(0 {s0*1.6} 1u 1.6 40u 1.6 41u 0.8 50u 0.8 51u 1.6)
RSUP VS VRECT 10
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy) v(xdut.xbg.x1.va) v(xdut.xbg.x1.vc)
.control
* the verified started solution (benches/started.spice)
alterparam s0=1
reset
tran 50n 40u 0 50n
meas tran vf avg v(vout) from=35u to=40u
meas tran vref_op avg v(xdut.vref) from=35u to=40u
let vr1v = v(xdut.xbg.x1.va) - v(xdut.xbg.x1.vc)
meas tran vr1 avg vr1v from=35u to=40u
let st = (vref_op gt 0.55) and (vref_op lt 0.65) and (vr1 gt 0.02)
echo "final_started = $&st"
echo "vout_final_v = $&vf"
* kept as variables: vectors stay with their run's plot
set vfinal = "$&vf"
set started = "$&st"
alterparam s0=0
reset
tran 20n 100u 0 50n
meas tran rdy_before find v(xdut.rdy) at=39u
meas tran rdy_dip min v(xdut.rdy) from=42u to=50u
meas tran rdy_after find v(xdut.rdy) at=100u
meas tran vend find v(vout) at=100u
let err = abs(vend - $vfinal) / $vfinal * 100
if $started lt 0.5
  let err = 100
end
echo "vout_err_pct = $&err"
.endc
.end
