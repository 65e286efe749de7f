* Model chain at one power and load, from zero
* params: pav (dBm), rl
.include benches/fixture.spice
.include benches/trim_code.spice
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
CL VOUT 0 100p
RLOAD VOUT 0 {rl}
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
RRF RFP RFN 50
RRFN RFN 0 1e9
.control
tran 0.2u 400u 0 0.2u uic
meas tran vo avg v(vout) from=390u to=400u
meas tran vr avg v(vrect) from=390u to=400u
meas tran ry min v(xdut.rdy) from=390u to=400u
echo "vout = $&vo"
echo "vrect = $&vr"
echo "rdy = $&ry"
.endc
