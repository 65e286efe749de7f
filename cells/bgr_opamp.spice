* bgr_opamp.spice -- two-stage Miller op-amp of the bandgap core
* Ports:
*   INP  non-inverting input, 0.55-0.80 V (VB: R1 top, the 8x PNP branch)
*   INN  inverting input,     0.55-0.80 V (VA: the 1x PNP branch)
*   OUT  output to the core's PMOS mirror gates, VDD-0.95 .. VDD-0.5 V
*   VDD  supply VRECT 1.45-1.85 V
*   VSS  ground
*   IB   bias current IN, 0.25 uA from the core, taken by its own nfet diode
* Stage 1: lvt NMOS pair (tail 2 x IB), PMOS mirror load.
* Stage 2: PMOS common source into a resistor load; Miller cap CC with RZ.
*   GBW = gm1 / CC;  gm1 ~ 0.25 uA / (n VT) ~ 7 uS;  CC 1.8 pF -> 0.6 MHz
*   output pole gm6 / C(OUT) with C(OUT) = the core's mirror gates (~1 pF)
*   systematic offset ~0 when VSG6 = VSG3: (W/L)6 / (W/L)3 = I6 / I3 = 3 at tt;
*   the stage-1 gain (~300) divides what is left over corners
* Supply current 0.25 + 0.5 + 0.6..1.1 uA, trickle ~0.08 uA (budget 2 uA).
* MOSFET junctions: ad = as = 0.29*w, pd = ps = 2*(w+0.29) per finger.
.subckt bgr_opamp INP INN OUT VDD VSS IB
* bias diode: 0.25 uA, long so the tail and sink copy it well over VDS
XMB  IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trickle: a bias-free pull-up into the bias diode (4 x l=20 in series, gate
*   at VSS; ~80 nA at tt), so the pair keeps a tail while the core, its own
*   bias source, is off. Without it the first stage floated with the core off
*   and the output stage could hold the gate bus high: at ss -20 C with +3 mV
*   of offset the core stayed off (VA kicked to 0.25 V, VB = 18 mV).
XMT1 IB VSS K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 K1 VSS K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3 K2 VSS K3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4 K3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tail 0.5 uA: two units of MB, separate instances
XM5A TL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B TL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: lvt for VGS below VBE at -20 C; 10x4 um for offset sigma < 1 mV
*   (weak inversion at 0.25 uA: max gm/I, input-referred load term small)
XM1  Y INN TL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  X INP TL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror load: lvt PMOS, long (W/L 1/8) so its gm is small against gm1:
*   its mismatch refers to the input divided by gm1/gm3 ~ 4
XM3  Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: three units of M3 in parallel at 3 x 0.25 uA -> VSG6 = VSG3
XM6A OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6C OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage-2 load: a resistor, not a sink mirrored from IB. IB comes from the
*   mirror bus that OUT drives, so a mirrored sink would close a local
*   positive loop (OUT up -> IB down -> sink down -> OUT up) of gain ~1 at the
*   loop's crossover. RL = 18 x 60.7 k = 1.09 MOhm: I6 = OUT/RL = 0.6-1.1 uA
*   (OUT 0.65-1.2 V over corners); stage-2 gain gm6 RL ~ 8.
XRL1 OUT L1 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL8 L7 L8 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL9 L8 L9 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL10 L9 L10 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL11 L10 L11 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL12 L11 L12 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL13 L12 L13 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL14 L13 L14 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL15 L14 L15 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL16 L15 L16 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL17 L16 L17 VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
XRL18 L17 VSS VSS sky130_fd_pr__res_high_po_0p35 l=60 mult=1 m=1
* Miller compensation: CC 30x30 um MIM (1.8 pF); RZ ~ 1/gm6 moves the RHP zero
XCC  CZ OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=1
XRZ1 X  Z1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ2 Z1 Z2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ3 Z2 Z3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ4 Z3 Z4 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ5 Z4 Z5 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ6 Z5 Z6 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ7 Z6 Z7 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRZ8 Z7 CZ VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
* estimated wire loads
CWX  X VSS 5f
CWY  Y VSS 5f
CWT  TL VSS 5f
CWO  OUT VSS 10f
.ends bgr_opamp
