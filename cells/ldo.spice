* LDO regulator

.subckt ldo VRECT VREF VOUT IB VSS
X1 VRECT VREF VOUT IB VSS FB FB GATE GATE ldo_core
.ends ldo

.subckt ldo_core VRECT VREF VOUT IB VSS FBOUT FBIN GATE GIN

* bias
* IB's 1 uA into two lvt units of W/L 2/2, copied in 0.5 uA units; VSG ~0.55 V
* keeps the IB pin ~0.9 V above VSS at 1.45 V for the bandgap's sink
XMB1 IB IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 IB IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 BN IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA into BN
XMB4 BNC IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA into BNC
XMNB BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half a sink, 0.5 uA
* wide-swing cascode bias: W/L a 1/60 of the cascodes' lifts VGS ~0.15 V,
* which leaves ~0.15 V across the folding sinks
XMNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS cascode bias: a long lvt diode, VSG ~0.15 V above the cascodes'
XMB5 BP BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC BP BP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, 3 x 0.5 uA
XMT1 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt for headroom: VREF 0.6 + VSG 0.6 + tail 0.2 V fit in 1.45 V at ss -20 C;
* W/L 10/1 in weak inversion at 0.75 uA, 10 um2 of gate for offset. Bulk on
* the tail: with the bulk on VRECT the body effect moved the tail with the
* supply, and the gate capacitance carried it into VREF's 600 kOhm.
XM1 N1 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 N2 FBIN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding sinks, 3 x 1 uA a side
* 2.25 uA is left in each cascode branch, so the feedback current through
* the compensation capacitor reaches the gate through a fast buffer.
* W/L 4/4, 16 um2 a device: the sinks carry four times the pair's current,
* so their mismatch is the LDO's largest offset term, and the offset moves
* the trimmed VREF and the clamp (3.09 VREF) with it: ~5.6 mV at the input.
* Larger sinks load BN and slow the start-up
XM9A N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9B N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9C N1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10A N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10B N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10C N2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
* W/L 6/0.5 in weak inversion: VDS ~0.1 V, so GATE swings down to ~0.25 V
XM11 GATE BNC N1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 D2 BNC N2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode mirror
* diode side on FBIN's branch: FBIN low leaves less in D2, GATE falls, the
* pass device turns on. W/L 12/4, 48 um2 a device, for the offset as the sinks
XM5 S5 D2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6 S6 D2 VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7 D2 BP S5 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8 GATE BP S6 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pass device
* 300 uA at VSD 0.25 V with the gate at 0.2 V, ss -20 C, VRECT 1.45 V:
* W 40 gave 164 uA there, W 100 gives ~400 uA; L 0.35 for ro and leakage
XMP VOUT GIN VRECT VRECT sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* divider, 4 x 50 kOhm
* ratio 2 exactly; its 5.9 uA is the pass device's least current, which
* sets the output pole at zero load
XRT1 VOUT RM1 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT2 RM1 FBOUT VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB1 FBOUT RM2 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB2 RM2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1

* cascode compensation
* 3 pF from VOUT into the folding node, not onto the gate: above the
* loop's crossing the gate rides on VRECT, so the pass current holds
* against the supply. Slew 1.5 uA / 3 pF, 0.5 V/us, for start-up; the
* brake below keeps it off VREF's overshoot at carrier onset. The local
* loop VOUT -> CC -> cascode -> gate -> pass crosses at 4-9 MHz, so the
* cascode's pole gm/CC (2.25 uA in weak inversion, ~3 MHz) needs the gate
* lead below
XCC N1 VOUT sky130_fd_pr__cap_mim_m3_1 w=39 l=39 m=1
* gate lead: 1.5 pF to VRECT through 40 kOhm, a zero near 2.7 MHz in the
* local loop, its pole above the crossing, for the margin at 100-300 uA;
* the gate also holds at VRECT at power-up
XRG GIN NG VSS sky130_fd_pr__res_high_po_0p35 l=40 mult=1 m=1
XCG NG VRECT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 m=1

* onset brake
* while VRECT rises (carrier onset, VREF 10-25 % high), CR's current
* CR dVRECT/dt, mirrored x3 off the tail, holds VOUT back: 0.15 V/us gives
* 0.45 uA into XMRD, 1.35 uA off the tail. Static XR sits at VSS; at the
* command's return (~0.07 V/us) it stays under 0.15 V, XMRB off. RR
* (~4 MOhm) empties XR after power-up, so the diode's slow tail does not
* brake the slew; much less would take CR's current at ff 85 C.
XCR XR VRECT sky130_fd_pr__cap_mim_m3_1 w=39 l=39 m=1
XMRD XR XR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB TAIL XR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RR: 18 res_high_po units, 4.0 MOhm
XRR1 XR RR1 VSS ldo_string6
XRR2 RR1 RR2 VSS ldo_string6
XRR3 RR2 VSS VSS ldo_string6

* estimated wire loads
CW1 GIN VSS 20f
CW2 VOUT VSS 50f
CW3 FBOUT VSS 10f
CW4 FBIN VSS 5f
CW5 N1 VSS 5f
CW6 N2 VSS 5f
CW7 D2 VSS 5f
CW8 XR VSS 5f
CW9 NG VSS 5f
.ends ldo_core

* brake string: six units of res_high_po 0.35 x 200 um, ~1.3 MOhm, over
* a well on VW
.subckt ldo_string6 A B VW
XU1 A M1 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU2 M1 M2 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU3 M2 M3 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU4 M3 M4 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU5 M4 M5 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU6 M5 B VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
.ends ldo_string6
