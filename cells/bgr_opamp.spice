* Bandgap op-amp

* zero resistor string: four units of res_high_po 0.69 x 60 um
.subckt bgr_opamp_zero4 A B VSS
XU1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU2 M1 M2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU3 M2 M3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU4 M3 B VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.ends bgr_opamp_zero4

.subckt bgr_opamp INP INN OUT VDD VSS IB

* bias diode
* 0.25 uA from the core; long so the tail copies it well over VDS
XMB  IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
XM5A TL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 x 0.25 uA
XM5B TL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt for VGS below VBE at -20 C; 10 x 4 um for offset sigma under 1 mV
XM1  Y INN TL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  X INP TL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
* W/L 1/8: its gm is a quarter of the pair's, so its mismatch refers small
XM3  Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* two units of M3 at 2 x 0.25 uA, so VSG6 = VSG3 (no systematic offset)
XM6A ND X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B ND X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output sink
* 1:2 copy of the second stage, 1 uA pulled from the output diode
XMN1  ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A OUT ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B OUT ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output diode
* One unit of the core's mirror: OUT sits one VSG below VDD and follows it,
* so the gate bus needs no change at the input when VDD moves.
XMD  OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate bus to VDD, 1 pF
* Holds the mirrors' VSG through fast steps of VDD, which the diode alone
* follows with a lag: a 1 to 2 mA step into the clamp (VRECT +0.16 V, then
* -0.2 V within 1 us) starved the core, fired the kick and reset RDY.
XCPG OUT VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* start aid
* While the core is off, a bias-free trickle lifts TK and MS1-MS2 pull the
* compensation node down, so the second stage conducts before the tail has
* any current to slew it. Once the core runs, MX (a copy of its bias, four
* times the trickle's worst) holds TK near VSS; nothing that grows with VDD
* reaches the loop in regulation. The pull is two l=20 in series: a faster
* one leaves X far below its level when the core answers, and VOUT
* overshoots to 1.4 V.
XMT1 TK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.2-0.55 uA
XMXA TK IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 x 0.25 uA
XMXB TK IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXC TK IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXD TK IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 CZ TK S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2 S1 TK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation
* To VDD, so X follows VDD above the loop's bandwidth; RZ ~ 8 units
XCC  CZ VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XRZ1 X Z1 VSS bgr_opamp_zero4
XRZ2 Z1 CZ VSS bgr_opamp_zero4

* estimated wire loads
CWX  X VSS 5f
CWY  Y VSS 5f
CWT  TL VSS 5f
CWN  ND VSS 5f
CWK  TK VSS 3f
CWO  OUT VSS 10f
.ends bgr_opamp
