* Trim instrument
.param code=16 v1=1.6 v2=1.6 v3=1.6 tester=1 i1=0 i2=0

XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* tester supply: 10 Ohm, 1 us ramp, 1 us edges between levels
VSUP VS 0 PWL(0 0 1u {v1} {t1} {v1} {t1+1u} {v2} {t2} {v2} {t2+1u} {v3} {t3} {v3})
SSUP VS VSW TS 0 tester
RSUP VSW VRECT 10
VTS TS 0 {tester}
.model tester sw vt=0.5 vh=0.1 ron=1m roff=1e12

* clamp feed: a current source into VRECT and its storage
ICL 0 VRECT PWL(0 0 100n {i1} {tl} {i1} {tl+100n} {i2})

* next stage: 100 pF and 100 uA (12 kOhm at 1.20 V, so it follows the supply up)
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy)
