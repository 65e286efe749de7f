* ldo.spice -- low-dropout regulator: VRECT 1.45-1.85 V in, VOUT 1.20 V out, 0-300 uA
*
* Ports
*   VRECT  supply, 1.45-1.85 V (rectified node)
*   VREF   0.600 V from the bandgap (high impedance input)
*   VOUT   regulated output, 2 x VREF = 1.20 V; 100 pF and 0-300 uA outside
*   IB     bias input: the bandgap sinks 1.0 uA out of this pin (node ~VRECT-0.55 V)
*   VSS    ground and substrate
*   ldo_core adds FBOUT (divider tap, driven by VOUT) and FBIN (error amplifier
*   feedback input); the wrapper ties them, loop benches put a probe between.
*
* Equations
*   VOUT = VREF * (1 + RTOP/RBOT), RTOP = RBOT = 2 units: VOUT = 2 VREF
*   Error amplifier: folded cascode, gm1 = ID1/(n Vt) (pair in weak inversion)
*   Miller compensation CC from the pass gate to VOUT:
*     UGF = (gm1/2) / (2 pi CC)          (divider ratio 1/2 in the loop)
*     p2  = gmP / (2 pi CL)               (output pole, CL = 100 pF outside)
*     zero-load: gmP = IDIV/(n Vt), IDIV = 1.2 V / 4 RU  (about 6 uA)
*   Stable at zero load when UGF < p2 / 1.5: CC > 1.5 (gm1/2) CL / gmP.
*   Quiescent: IB 1.0 + bias 1.5 + tail 1.5 + folded branches 1.5 + divider 5.9 uA
*
* Device junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) per finger.

.subckt ldo VRECT VREF VOUT IB VSS
X1 VRECT VREF VOUT IB VSS FB FB ldo_core
.ends ldo

.subckt ldo_core VRECT VREF VOUT IB VSS FBOUT FBIN

* ---- bias: IB (1 uA) enters a diode of two lvt units, mirrored in 0.5 uA units
* lvt unit W/L = 2/2: weak inversion at 0.5 uA, VSG ~0.55 V keeps the IB pin
* about 0.9 V above VSS at 1.45 V for the bandgap's sink.
XMB1 IB IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 IB IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA into the NMOS sink diode (sets BN)
XMB3 BN IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA into the NMOS cascode bias diode (sets BNC)
XMB4 BNC IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS unit W/L = 1/2 at 0.5 uA: long for matching and output resistance
XMNB BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide-swing cascode bias: W/L 1/60 of the cascodes' density -> VGS +~0.15 V,
* leaves ~0.15 V across the folding sinks
XMNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS cascode bias: 0.5 uA sunk from a long lvt diode, VSG ~0.15 V above the cascodes'
XMB5 BP BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC BP BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- input pair: lvt for headroom (VREF 0.6 + VSG 0.6 + tail 0.2 < 1.45 V at ss -20 C)
* tail 1.5 uA = three units
XMT1 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair W/L = 10/1: weak inversion at 0.75 uA (lowest VSG), 10 um2 gate for offset
XM1 N1 VREF TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 N2 FBIN TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- folding sinks: 1.5 uA each (three units), 0.75 uA left in each cascode branch
XM9A N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9B N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9C N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10A N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10B N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10C N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascodes W/L = 2/0.5: weak inversion, VDS ~0.1 V needed, output to ~0.25 V
XM11 GATE BNC N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 D2 BNC N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-voltage cascode mirror on top (diode side D2 = FBIN side), output GATE:
* FBIN low -> more current in XM2 -> less in D2 -> GATE falls -> pass turns on
XM5 S5 D2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 S6 D2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 D2 BP S5 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 GATE BP S6 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pass device: 300 uA at VSD 0.25 V with the gate at 0.2 V, ss -20 C, VRECT 1.45 V
* (W 40 gives 164 uA there; W 100 gives ~400 uA, 30% margin). L 0.35 for ro and leakage.
XMP VOUT GATE VRECT VRECT sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- divider: four equal units of 50 kOhm (0.35 x 50 um), two up, two down: ratio 2
* exactly; 5.9 uA at 1.2 V is the pass device's least current (zero-load pole)
XRT1 VOUT RM1 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT2 RM1 FBOUT VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB1 FBOUT RM2 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB2 RM2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1

* ---- Miller compensation: CC > 1.5 (gm1/2) CL/gmP = 1.5 x 14 uS x 100 pF / 180 uS ~ 12 pF
* top plate on GATE, bottom plate (substrate parasitic) on the low-impedance VOUT
XCC GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=60 l=60 m=1

* ---- estimated wire loads
CW1 GATE VSS 20f $ estimated wire load
CW2 VOUT VSS 50f $ estimated wire load
CW3 FBOUT VSS 10f $ estimated wire load
CW4 FBIN VSS 5f $ estimated wire load
CW5 N1 VSS 5f $ estimated wire load
CW6 N2 VSS 5f $ estimated wire load
CW7 D2 VSS 5f $ estimated wire load
.ends ldo_core
