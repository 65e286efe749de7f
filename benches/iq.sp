* iq -- quiescent current at VRECT = 1.6 V with no load, from a transient
* Row iq: current drawn from VRECT by the reference, start-up, LDO and limiter
* (the LDO divider included), read over 140-150 us after a 1 us ramp, never
* from .op. The rectifier sits on VRECT with no carrier, so its reverse
* leakage is counted too.
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
VSUP VS 0 PWL(0 0 1u 1.6)
RSUP VS VRECT 10
* next stage: 100 pF, no load current
CL VOUT 0 100p
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) i(vsup) v(xdut.vref)
.control
* read over 140-150 us: after RDY and the limiter's hand-over from its coarse
* clamp (at ff the clamp sits below 1.6 V and would take the supply's current)
tran 10n 150u 0 20n
meas tran vref_v avg v(xdut.vref) from=140u to=150u
meas tran isup avg i(vsup) from=140u to=150u
* the fuse pins' current (VOUT through 10 kOhm into the pull-downs) is drawn
* from VOUT, so it is the macro's too; row iq
let iq = -isup * 1e6
* a reference that did not start draws little and must not pass
if vref_v lt 0.55
  let iq = 999
end
echo "iq_ua = $&iq"
.endc
.end
