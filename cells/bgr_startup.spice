* Bandgap start-up and ready flag
.subckt bgr_startup VDD VA VB VC NB PG RDY VSS
* --- V(R1) comparator -------------------------------------------------------
* pair: lvt, weak inversion at 300 nA a side; VB side 2 units, VC side 3 units
XMS1A D  VB S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B D  VB S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2A E  VC S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2B E  VC S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2C E  VC S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 0.6 uA copy of the 0.5 uA NB diode (w=1 l=4): (0.42/1.4)/(1/4) = 1.2;
*   at 0.15 uA the keeper beat the pair at -20 C, VRECT 1.75 V (K half on),
*   and 0.3 uA still let one mismatch sample in 20 do so at tt;
*   no core current -> no tail -> the keeper holds D high (kick on)
XMST S  NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror load: VC-side current copied onto D
XMPE E  E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD D  E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: bias-free pull-up of D, 8 x l=20 in series (160 um) -> 40 nA at tt,
*   21 nA at ss -20 C, 67 nA at ff 85 C; needs nothing from the core
XMK1 D  VSS K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 K1 VSS K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 K2 VSS K3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 K3 VSS K4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 K4 VSS K5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK6 K5 VSS K6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK7 K6 VSS K7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK8 K7 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- power-up lift -----------------------------------------------------------
* The keeper's 160 um of channel (~0.6 pF to VSS) charges D slowly on a
*   fast rise. CU (150 fF, 8.7 um square MIM) lifts D with VDD until the
*   kick is on; then it is cut off and emptied (K high), so that a VRECT
*   still rising does not hold D up at the release; rejoined empty, it
*   pulls D down.
XCU  CU VDD sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 m=1
* gate CU-D: on while K is low
XSUP CU K  D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUN CU DN D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* empties CU while K is high
XSUD CU K  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- kick --------------------------------------------------------------------
* D (high = off) squared up by two inverters; l=1 limits crowbar while D moves
XI1P DN D  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N DN D  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P K  DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N K  DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick: a current into node A (the op-amp's inverting input), not a pull on
*   the mirror gates: pfet w=0.42 l=5 switched by DN (low = off), ~1 uA.
*   (At l=20, 0.3 uA, it lifted VA only to 0.25 V at ss -20 C, where the
*   op-amp's lvt pair does not conduct, and the core stayed off.)
*   On the off line (PNPs off) it lifts VA toward a conducting VBE, far beyond
*   any op-amp offset, so the loop itself lowers the gates and raises the
*   current; the loop stays in control, so nothing winds up at release.
XMKK VA DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- ready delay -------------------------------------------------------------
* Idl: copy of the core mirror (w=2 l=8 at 1 uA), two l=15 in series (the
*   models stop at l=20): (0.42/30)/(2/8) -> 56 nA
XMDL1 P0 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDL2 P1 PG P0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch: charges CD only while released (K low)
XMSW CD K  P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* discharge: empties CD while the kick is on (start-up, brown-out)
XMDS CD K  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CD 1 pF: 22.4 um square MIM
XCD  CD VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
* output buffer: l=2 on the first stage limits crowbar while CD ramps
XI3P RN CD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N RN CD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RDY held to VSS by 100 fF (7 um square MIM): at power-up, before the
*   buffer's first stage can lift RN, the output pfet's weak current only
*   charges this slowly, so RDY stays low until the delay ends
XCRY RDY VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XI4P RDY RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N RDY RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire loads
CWD  D   VSS 3f
CWCU CU  VSS 3f
CWK  K   VSS 5f
CWS  S   VSS 3f
CWCD CD  VSS 3f
CWR  RDY VSS 10f
.ends bgr_startup
