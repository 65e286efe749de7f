Quiescent current at 1.6 V
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice

* macro, carrier idle
* The rectifier stays on VRECT, so its reverse leakage is counted.
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* supply: 1 us ramp, never .op
VSUP VS 0 PWL(0 0 1u 1.6)
RSUP VS VRECT 10

* next stage: 100 pF, no load current
CL VOUT 0 100p
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

.save v(vout) i(vsup) v(xdut.vref)
.control
tran 10n 150u 0 20n

* Read at 140-150 us, after the limiter's hand-over: at ff the coarse clamp
* sits below 1.6 V and takes the supply's current until then.
meas tran vref_v avg v(xdut.vref) from=140u to=150u
meas tran isup avg i(vsup) from=140u to=150u

* The fuse pins' current comes from VOUT, so it is counted as the macro's.
let iq = -isup * 1e6

* fail a reference that did not start
if vref_v lt 0.55
  let iq = 999
end
echo "iq_ua = $&iq"
.endc
.end
