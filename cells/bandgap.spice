* Bandgap reference with trim

.subckt bandgap VRECT VREF IB_LDO IB_LIM RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
X1 VRECT VREF IB_LDO IB_LIM RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS PG PG VB VB bandgap_core
.ends bandgap

* resistor unit strings
* One unit for R1, R2, R3 and trim: res_high_po 0.69 x 60 um, 28.8 kOhm at tt.
* Every ratio is a ratio of whole units, so the contact heads cancel.
.subckt bandgap_units2 A B VSS
XU1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU2 M1 B VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.ends bandgap_units2

.subckt bandgap_units4 A B VSS
XU1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU2 M1 M2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU3 M2 M3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU4 M3 B VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.ends bandgap_units4

.subckt bandgap_units6 A B VSS
XU1 A M1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU2 M1 M2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU3 M2 M3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU4 M3 M4 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU5 M4 M5 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XU6 M5 B VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.ends bandgap_units6

* filter string: eight units of res_high_po 0.35 x 200 um, ~1.5 MOhm, over
* a well on VW
.subckt bandgap_filter8 A B VW
XU1 A M1 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU2 M1 M2 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU3 M2 M3 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU4 M3 M4 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU5 M4 M5 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU6 M5 M6 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU7 M6 M7 VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
XU8 M7 B VW sky130_fd_pr__res_high_po_0p35 l=200 mult=1 m=1
.ends bandgap_filter8

.subckt bandgap_core VRECT VREF IB_LDO IB_LIM RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS OAOUT OAIN VB OAP

* PMOS mirror
* lvt, so VSG ~0.8 V at ss -20 C leaves A 0.8 V of headroom at 1.45 V.
* w=4 l=16 at 1 uA is in weak inversion, where current mismatch is largest:
* with w=2 l=8 the spread before trim reached 3.4 % sigma, past the trim's
* reach. Four times the area halves it at the same VSG.
XMPA VA OAIN VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; branch A, 1 uA
XMPB VB OAIN VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; branch B, 1 uA
XMPR VREF PGF VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; into R3, 1 uA
XMPO IBO OAIN VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; op-amp bias, 0.25 uA
XMPN NB PGF VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias reference, 0.5 uA

* output gate filter
* XMPR and XMPN take the bus through 3 MOhm against 3 pF to VRECT, a pole
* near 18 kHz: above it their gates ride on VRECT, so VREF and the bias
* currents hold while the loop cannot follow the supply. String and
* capacitor sit over VRECT, so their parasitics ride too. The pole is no
* lower so that a supply step settles within 0.1 mV in 50 us, as the trim
* procedure's readings need; a code step changes R3 alone.
XRF1 OAIN PF1 VRECT bandgap_filter8
XRF2 PF1 PGF VRECT bandgap_filter8
XCPF PGF VRECT sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 m=1

* filter bypass while RDY is low
* 115 kOhm and a transmission gate: the gates follow the bus within 0.4 us
* at power-up and after a brown-out
XRPB OAIN PB VRECT bandgap_units4
XSPN PB RDYB PGF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP PB RDY PGF VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIRP RDYB RDY VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias outputs
* l=4 so the sinks copy the diode well over their 0.4-1.5 V pins
XMNR NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA diode
XMNL1 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB_LDO, 2 x 0.5 uA
XMNL2 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNM IB_LIM NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB_LIM, 0.5 uA

* op-amp
* INP on B, the node of higher impedance, for net negative feedback
XOA OAP VA OAOUT VRECT VSS IBO bgr_opamp

* start-up and RDY
XSU VRECT VA VB VC NB OAIN RDY VSS bgr_startup

* PNP array
* 3x3 common centroid: Q1 (branch A) the centre, Q2 the ring of 8 (c b e)
XQ11 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ12 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ13 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ21 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ23 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ31 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ32 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ33 VSS VSS VC sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 4 units
XR1 VB VC VSS bandgap_units4 ; dVBE / R1 = 0.47 uA

* R2, 42 units a branch
* R2/R1 = 42/4 cancels the slope of VBE
XR2A1 VA R2A1 VSS bandgap_units6 ; VBE / R2 = 0.55 uA
XR2A2 R2A1 R2A2 VSS bandgap_units6
XR2A3 R2A2 R2A3 VSS bandgap_units6
XR2A4 R2A3 R2A4 VSS bandgap_units6
XR2A5 R2A4 R2A5 VSS bandgap_units6
XR2A6 R2A5 R2A6 VSS bandgap_units6
XR2A7 R2A6 VSS VSS bandgap_units6
XR2B1 VB R2B1 VSS bandgap_units6
XR2B2 R2B1 R2B2 VSS bandgap_units6
XR2B3 R2B2 R2B3 VSS bandgap_units6
XR2B4 R2B3 R2B4 VSS bandgap_units6
XR2B5 R2B4 R2B5 VSS bandgap_units6
XR2B6 R2B5 R2B6 VSS bandgap_units6
XR2B7 R2B6 VSS VSS bandgap_units6

* R3, 18.5 units above the trim segment
* 18.5 + 2 units at code 16 give VREF = 0.600 V
XR3A VREF R3A VSS bandgap_units6
XR3B R3A R3B VSS bandgap_units6
XR3C R3B T6 VSS bandgap_units6
XR3H1 T6 T5 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1 ; half unit
XR3H2 T6 T5 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1

* trim segment
* bit b spans 2^b steps of Ru/8 (0.61 % of VOUT); every node stays below 0.12 V
XRT4 T5 T4 VSS bandgap_units2 ; bit 4, 2 units in series
XRT3 T4 T3 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1 ; bit 3, 1 unit
XRT21 T3 T2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1 ; bit 2, 2 units in parallel
XRT22 T3 T2 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT11 T2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1 ; bit 1, 4 units in parallel
XRT12 T2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT13 T2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT14 T2 T1 VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT01 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1 ; bit 0, 8 units in parallel
XRT02 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT03 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT04 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT05 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT06 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT07 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
XRT08 T1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1

* transmission gates
* on when the bit is 0 (G high, Z low). NMOS w=48: 13-16 Ohm at VGS >= 1.34 V,
* under 0.5 % of a step; the PMOS barely conducts at these nodes, so minimum
XTN4 T5 G4 T4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
XTP4 T5 Z4 T4 VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN3 T4 G3 T3 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
XTP3 T4 Z3 T3 VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN2 T3 G2 T2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
XTP2 T3 Z2 T2 VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN1 T2 G1 T1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
XTP1 T2 Z1 T1 VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN0 T1 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
XTP0 T1 Z0 VSS VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter bias
* 50 nA from NB: (0.5/20)/(1/4) of 0.5 uA. The nfet is w=0.5, not 0.42: the
* kit's model fails to converge at w=0.42 l=20, ss -20 C. Kept off OAIN,
* whose capacitance sets the op-amp's output pole.
XMSN PL NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSPA PW PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSPB PL PL PW VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifters and gate drivers
* pin NMOS (~50 uA at 1.2 V) overpowers the 50 nA pull-up, so Y is low for a 1;
* the 50 nA pull-down reads an open or unpowered pin as 0
XLN4 Y4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA4 W4 PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLPB4 Y4 PL W4 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLD4 TRIM4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP4 Z4 Y4 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDZN4 Z4 Y4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGP4 G4 Z4 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDGN4 G4 Z4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XLN3 Y3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA3 W3 PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLPB3 Y3 PL W3 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLD3 TRIM3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP3 Z3 Y3 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDZN3 Z3 Y3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGP3 G3 Z3 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDGN3 G3 Z3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XLN2 Y2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA2 W2 PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLPB2 Y2 PL W2 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLD2 TRIM2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP2 Z2 Y2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDZN2 Z2 Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGP2 G2 Z2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDGN2 G2 Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XLN1 Y1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA1 W1 PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLPB1 Y1 PL W1 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLD1 TRIM1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP1 Z1 Y1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDZN1 Z1 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGP1 G1 Z1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDGN1 G1 Z1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XLN0 Y0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA0 W0 PL VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLPB0 Y0 PL W0 VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLD0 TRIM0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP0 Z0 Y0 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDZN0 Z0 Y0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDGP0 G0 Z0 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDGN0 G0 Z0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VREF filter
* 0.5 pF against 600 kOhm: VREF within 2 % by 5 us after release
XCF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* estimated wire loads
CWG  OAIN VSS 30f
CWF  PGF  VSS 5f
CWA  VA   VSS 15f
CWB  VB   VSS 15f
CWC  VC   VSS 15f
CWR  VREF VSS 20f
CWN  NB   VSS 10f
CWT6 T6   VSS 5f
CWT5 T5   VSS 5f
CWT4 T4   VSS 5f
CWT3 T3   VSS 5f
CWT2 T2   VSS 5f
CWT1 T1   VSS 5f
.ends bandgap_core
