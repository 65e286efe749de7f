* rectifier.spice -- three-stage differential self-threshold-cancelling (SVC)
* rectifier, 915 MHz carrier in, rectified node out.
*
* Ports: RFP, RFN  differential carrier from the off-macro L-match, about
*                  1.0-1.6 V differential peak at 0 to +3 dBm available
*        VRECT     rectified node, 1.45-1.85 V in operation (the limiter
*                  clamps it); storage about 30 pF inside this cell
*        VSS       ground and substrate
*
* Each stage k (low node L = VSS, S1, S2; high node H = S1, S2, VRECT) holds
* two half-cells, XkP on RFP and XkN on RFN. A half-cell is a MIM coupling
* cap from its RF pin to node Xk*, an nfet_01v8_lvt from L to Xk* and a
* pfet_01v8 from Xk* to H. Both gates of a half-cell ride on the opposite
* half-cell's node (cross-coupled differential drive): the NMOS conducts while
* its own node is at its lowest and its gate at its highest, the PMOS while its
* own node is at its highest and its gate at its lowest. The threshold is thus
* cancelled by the full differential swing, and each device is cut off hard in
* its reverse half cycle (gate-source reversed), which is what keeps reverse
* leakage low with a 0.60 V nfet_01v8_lvt and a 0.68 V pfet_01v8 threshold.
* Gate DC level = (L + H)/2 for both devices of a stage.
*
* Stage output, with Vd the differential peak at RFP-RFN and Cx the load of
* node X (devices, wire, bottom plate):
*   H - L = Vd * Cc/(Cc + Cx) - Vdrop,n - Vdrop,p ;  VRECT = sum of 3 stages
*   PCE = VRECT^2/RL / P_in
* Every stage carries the full output current; the NMOS bodies sit at VSS,
* so stage 3 (source near 1.2 V, body effect +0.11 V on Vth) gets the widest
* NMOS. Each PMOS sits in its own n-well tied to its stage's H.
* Diffusion: ad=as=0.29*w, pd=ps=2*(w+0.29) per finger; fingers are
* separate copies (m=) of a 5 um finger.
.subckt rectifier RFP RFN VRECT VSS
* ---- stage 1: VSS -> S1 ------------------------------------------------
* coupling cap 3.2 pF (40x40 um): about 10x the node load (devices, wire), so
* ~90% of the swing reaches X; per-cycle droop I/(2 f Cc) = 30 mV at 180 uA
XC1P X1P RFP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
XC1N X1N RFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
* NMOS 30 um/0.15: shortest L gives the best forward/reverse ratio of the lvt
* device (longer L lowers its Vth); 30 um passes ~0.5 mA peak at 0.25 V drop
XMN1P X1P X1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
XMN1N X1N X1P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
* PMOS 100 um/0.15: pfet_01v8 is ~5x weaker than the lvt NMOS at equal drive
* (|Vth| 0.68 V) and loses most of its current at L >= 0.25 um
XMP1P X1P X1N S1 S1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP1N X1N X1P S1 S1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
* ---- stage 2: S1 -> S2 -------------------------------------------------
XC2P X2P RFP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
XC2N X2N RFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
* NMOS 40 um: source at S1 (~0.6 V), body at VSS, Vth +0.07 V
XMN2P X2P X2N S1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMN2N X2N X2P S1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMP2P X2P X2N S2 S2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP2N X2N X2P S2 S2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
* ---- stage 3: S2 -> VRECT ----------------------------------------------
XC3P X3P RFP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
XC3N X3N RFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
* NMOS 60 um: source at S2 (~1.2 V), body at VSS, Vth +0.11 V
XMN3P X3P X3N S2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
XMN3N X3N X3P S2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
XMP3P X3P X3N VRECT VRECT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMP3N X3N X3P VRECT VRECT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
* ---- storage ---------------------------------------------------------
* S1, S2: 3.2 pF each; both half-cells feed them, so the ripple is at 2f:
* I/(2 f C) = 30 mV at 180 uA
XCS1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
XCS2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=1
* VRECT: 4 x 7.4 pF (61x61 um) = 29.8 pF, the ~30 pF of the onset budget;
* ripple at 100 uA is I/(2 f C) = 1.8 mV
XCO1 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61 m=1
XCO2 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61 m=1
XCO3 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61 m=1
XCO4 VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=61 l=61 m=1
* ---- estimated wire loads --------------------------------------------
CWX1P X1P VSS 5f   $ estimated wire load
CWX1N X1N VSS 5f   $ estimated wire load
CWX2P X2P VSS 5f   $ estimated wire load
CWX2N X2N VSS 5f   $ estimated wire load
CWX3P X3P VSS 5f   $ estimated wire load
CWX3N X3N VSS 5f   $ estimated wire load
CWS1 S1 VSS 10f    $ estimated wire load
CWS2 S2 VSS 10f    $ estimated wire load
CWO VRECT VSS 20f  $ estimated wire load
CWRP RFP VSS 20f   $ estimated wire load
CWRN RFN VSS 20f   $ estimated wire load
.ends rectifier
