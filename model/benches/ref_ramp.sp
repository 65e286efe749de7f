* Reference start on a slow ramp
.include benches/fixture.spice
.include benches/trim_code.spice
VSUP VS 0 PWL(0 0 400u 1.6)
RSUP VS VRECT 10
XBG VRECT VREF IB_LDO IB_LIM RDY T4 T3 T2 T1 T0 0 bandgap
XLDO VRECT VREF VOUT IB_LDO 0 ldo
XLIM VRECT VREF IB_LIM RDY 0 limiter
CWVREF VREF 0 30f
CWIBL IB_LDO 0 20f
CWIBM IB_LIM 0 20f
CWRDY RDY 0 20f
CWVOUT VOUT 0 50f
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vref) v(vrect) v(rdy)
.control
tran 50n 400u 0 100n
meas tran th when v(vref)=0.3 rise=1
meas tran vh find v(vrect) at=$&th
echo "vrect_ref_half = $&vh"
.endc
