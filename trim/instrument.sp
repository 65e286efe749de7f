* Nanoharvest trim instrument: the macro with VRECT forced through its test pin,
* as on the production tester. Read by trim/run_trim.py after the kit header
* and the cells; codes change with alterparam, so one mismatch draw serves the
* whole search.
*   code   trim code 0..31 on the pins (through 10 kOhm to VOUT or VSS, as fuses)
*   v1..v3 VRECT levels of the staircase (ramp 0 -> v1 in 1 us, held to 150 us, then v2, v3 for 10 us each)
.param code=16 v1=1.6 v2=1.6 v3=1.6

XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* tester supply: 10 Ohm, 1 us ramp, 1 us edges between levels
VSUP VS 0 PWL(0 0 1u {v1} 150u {v1} 151u {v2} 160u {v2} 161u {v3} 170u {v3})
RSUP VS VRECT 10
* next stage: 100 pF and 100 uA (12 kOhm at 1.20 V, so it follows the supply up)
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code}
.save v(vout) v(vrect) v(xdut.vref)
