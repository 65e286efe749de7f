* Carrier onset fixture
.include cells/nanoharvest.spice
.include benches/lmatch.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param f0=915e6 arf=0.894

* differential 50 Ohm source, switched on at t = 0
VP SP0 0 SIN(0 {arf/2} {f0})
VN SN0 0 SIN(0 {-arf/2} {f0})
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch

* macro
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest

* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
