* Bandgap op-amp

* zero resistor string: eight units of res_high_po 0.69 x 60 um
.subckt bgr_opamp_zero8 A B VSS
XU1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU2 M1 M2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU3 M2 M3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU4 M3 M4 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU5 M4 M5 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU6 M5 M6 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU7 M6 M7 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU8 M7 B VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.ends bgr_opamp_zero8

.subckt bgr_opamp INP INN OUT VDD VSS IB

* bias diode
* 0.25 uA from the core; long so the tail copies it well over VDS
XMB  IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trickle
* A bias-free pull-up of ~80 nA into the bias diode keeps a tail on the pair
* while the core, its own bias source, is off. Without it the output stage
* could hold the gate bus high: at ss -20 C with +3 mV of offset the core
* stayed off.
XMT1 IB VSS K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 K1 VSS K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3 K2 VSS K3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4 K3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* six units of M3 at 6 x 0.25 uA, so VSG6 = VSG3 (no systematic offset)
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=13.58 ps=13.58

* second-stage load, 9 units (500 kOhm)
* A resistor, not a sink mirrored from IB: IB comes from the mirror bus that
* OUT drives, so a mirrored sink closes a local positive loop of gain ~1
* (phase margin -33 degrees in the first cut). 1.4 uA, so that at power-up
* it pulls the bus and the output gate filter's 3 pF down within microseconds.
XRL1 OUT L1 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL8 L7 L8 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL9 L8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1

* Miller compensation
* 0.6 pF: crossing near 0.6 MHz, so the bus settles before the LDO slews;
* RZ 230 kOhm, several times 1/gm6, puts a zero below the crossing
XCC  CZ OUT sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 m=1
XRZ X CZ VSS bgr_opamp_zero8

* estimated wire loads
CWX  X VSS 5f
CWY  Y VSS 5f
CWT  TL VSS 5f
CWO  OUT VSS 10f
.ends bgr_opamp
