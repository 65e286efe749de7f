Dropout at 1.45 V and 300 uA
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice

* macro, carrier idle
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* supply: 1 us ramp, not .op
VSUP VS 0 PWL(0 0 1u 1.45)
RSUP VS VRECT 10

* next stage: 100 pF and 300 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 4k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

.save v(vout) v(vrect) v(xdut.vref)
.control
tran 10n 30u 0 20n

* last 5 us of 30 us
meas tran vref_v avg v(xdut.vref) from=25u to=30u
meas tran vrect_v avg v(vrect) from=25u to=30u
* the load is VOUT / 4 kOhm, 294 uA at 1.176 V
meas tran vout_v avg v(vout) from=25u to=30u
.endc
.end
