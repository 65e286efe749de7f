* Model turn-on from carrier onset
* params: pav (dBm), rl. The model from zero with the carrier on at t = 0;
* VOUT is written to turn_on.txt for the turn-on time, VOUT first within
* 2 % of 1.20 V.
.include benches/fixture.spice
.include benches/trim_code.spice
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
CL VOUT 0 100p
RLOAD VOUT 0 {rl}
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
RRF RFP RFN 50
RRFN RFN 0 1e9
.control
tran 20n 200u 0 20n uic
wrdata turn_on.txt v(vout) v(vrect) v(xdut.rdy)
meas tran vo avg v(vout) from=190u to=200u
meas tran vr avg v(vrect) from=190u to=200u
meas tran ry min v(xdut.rdy) from=190u to=200u
echo "vout = $&vo"
echo "vrect = $&vr"
echo "rdy = $&ry"
.endc
