* Bench fixture parts

* fuse bank, 10 kOhm to VOUT or VSS a pin
* An idle resistor is 1 TOhm, so one subckt serves every code under alterparam.
.subckt fuses VOUT T4 T3 T2 T1 T0 VSS code=16
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
RT0H T0 VOUT {10k + (1-b0)*1e12}
RT0L T0 VSS {10k + b0*1e12}
RT1H T1 VOUT {10k + (1-b1)*1e12}
RT1L T1 VSS {10k + b1*1e12}
RT2H T2 VOUT {10k + (1-b2)*1e12}
RT2L T2 VSS {10k + b2*1e12}
RT3H T3 VOUT {10k + (1-b3)*1e12}
RT3L T3 VSS {10k + b3*1e12}
RT4H T4 VOUT {10k + (1-b4)*1e12}
RT4L T4 VSS {10k + b4*1e12}
.ends fuses

* idle RF port, 50 Ohm differential
.subckt rfidle RFP RFN VSS
RP RFP VSS 25
RN RFN VSS 25
.ends rfidle
