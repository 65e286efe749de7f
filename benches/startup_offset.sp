* Slow start-up with op-amp offset
.include benches/fixture.spice
.include benches/trim_code.spice
.param vsup={vdd} s0=0 vos=0
XBG VRECT VREF IB_LDO IB_LIM RDY T4 T3 T2 T1 T0 0 PG PG VB OAP bandgap_core
VOS OAP VB {vos}
XLDO VRECT VREF VOUT IB_LDO 0 ldo
XLIM VRECT VREF IB_LIM RDY 0 limiter
* top-level wire loads (cells/nanoharvest.spice)
CWVREF VREF 0 30f
CWIBL IB_LDO 0 20f
CWIBM IB_LIM 0 20f
CWRDY RDY 0 20f
CWVOUT VOUT 0 50f
* the rectifier's storage (29.8 pF inside the rectifier cell)
CRECT VRECT 0 29.8p
* supply: 10 Ohm, 0 -> vdd in 1 ms (s0 = 1 holds it at vdd for the reference run)
VSUP VS 0 PWL(0 {s0*vdd} 1m {vdd})
RSUP VS VRECT 10
* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
* the started state at t = 0 when s0 = 1 (as benches/started.spice)
.ic v(xbg.va)={0.66*s0} v(vb)={0.66*s0} v(pg)={s0*(vsup-0.88)}
+ v(vref)={0.6*s0} v(vout)={1.2*s0}
.save v(vout) v(vref) v(xbg.va) v(xbg.vc)
.control
* the worst is kept in a variable: vectors stay with their run's plot
set worst = 0
foreach os -0.003 0.003
  * the verified started solution with this offset
  alterparam vos = $os
  alterparam s0=1
  reset
  tran 50n 150u 0 50n
  meas tran vf avg v(vout) from=145u to=150u
  meas tran vref_op avg v(vref) from=145u to=150u
  let vr1v = v(xbg.va) - v(xbg.vc)
  meas tran vr1 avg vr1v from=145u to=150u
  let st = (vref_op gt 0.55) and (vref_op lt 0.65) and (vr1 gt 0.02)
  set vfinal = "$&vf"
  set started = "$&st"
  * the slow ramp with the same offset
  alterparam s0=0
  reset
  tran 1u 1.05m 0 0.5u
  meas tran vend find v(vout) at=1.05m
  let err = abs(vend - $vfinal) / $vfinal * 100
  if $started lt 0.5
    let err = 100
  end
  echo "offset $os V: started $started, final $vfinal V, end $&vend V, error $&err %"
  if err gt $worst
    set worst = "$&err"
  end
end
* row startup_offset
echo "vout_err_pct = $worst"
.endc
.end
