* Rectifier
.subckt rectifier RFP RFN VRECT VSS

* ---- stage 1: VSS to S1 ----
* coupling cap 3.2 pF: about 10x the node load, so ~90 % of the swing
* reaches X; droop I/(2 f Cc) = 30 mV a cycle at 180 uA
XC1P X1P RFP sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
XC1N X1N RFN sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
* NMOS 30 um / 0.15: shortest L, best forward/reverse ratio of the lvt
* device; ~0.5 mA peak at 0.25 V drop
XMN1P X1P X1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
XMN1N X1N X1P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
* PMOS 100 um / 0.15: ~5x weaker than the lvt NMOS at equal drive
XMP1P X1P X1N S1 S1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP1N X1N X1P S1 S1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20

* ---- stage 2: S1 to S2 ----
XC2P X2P RFP sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
XC2N X2N RFN sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
* NMOS 40 um in an isolated p-well on S1
XMN2P X2P X2N S1 S1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMN2N X2N X2P S1 S1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMP2P X2P X2N S2 S2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP2N X2N X2P S2 S2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20

* ---- stage 3: S2 to VRECT ----
XC3P X3P RFP sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
XC3N X3N RFN sky130_fd_pr__cap_mim_m3_1 w=28 l=58 m=1
* NMOS 60 um in an isolated p-well on S2. With the body on VSS its drain
* rode 2.05-2.32 V above its body in operation, over the 1.95 V rating;
* on S2 it stays near 1 V.
XMN3P X3P X3N S2 S2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
XMN3N X3N X3P S2 S2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
* PMOS in their own n-wells on VRECT, a VSS guard ring away from the
* deep n-well: a body on its ring made a p+/n-well/p-well/n+ path
XMP3P X3P X3N VRECT VRECT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP3N X3N X3P VRECT VRECT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20

* ---- storage ----
* S1, S2 3.2 pF: both half-cells feed them, ripple at 2f, I/(2 f C) = 30 mV at 180 uA
XCS1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=28.4 m=1
XCS2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=28.4 m=1
* VRECT 4 x 7.4 pF = 29.6 pF, the onset budget's ~30 pF
XCO1 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO2 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO3 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO4 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
.ends rectifier
