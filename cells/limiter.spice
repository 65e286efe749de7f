* Shunt limiter

.subckt limiter VRECT VREF IB RDY VSS
X1 VRECT VREF IB RDY VSS FB FB SG SG limiter_core
.ends limiter

.subckt limiter_core VRECT VREF IB RDY VSS FBOUT FBIN SGOUT SGIN

* ---- divider: 37 equal units (0.35 x 50 um, ~50.7 kOhm), 1.0 uA at 1.85 V
XRT1 VRECT RT1 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT8 RT7 RT8 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT9 RT8 RT9 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT10 RT9 RT10 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT11 RT10 RT11 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT12 RT11 RT12 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT13 RT12 RT13 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT14 RT13 RT14 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT15 RT14 RT15 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT16 RT15 RT16 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT17 RT16 RT17 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT18 RT17 RT18 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT19 RT18 RT19 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT20 RT19 RT20 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT21 RT20 RT21 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT22 RT21 RT22 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT23 RT22 RT23 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT24 RT23 RT24 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRT25 RT24 FBOUT VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
* ---- lead across the upper string: 2.9 pF, zero ~43 kHz, pole ~130 kHz
* Above the pole the tap follows VRECT at ~1 instead of 0.324. VREF follows
* VRECT too, up to about the divider ratio near the bandgap's own crossover;
* with the tap alone at 0.324 the two paths cancel there and the loop rings.
* 8.4 pF (zero ~15 kHz) over-led it: a feed step rang with damping 0.30 at
* 10 uA of shunt at ss, -20 C, R and C low; at 2.9 pF 0.62 there.
XCFF FBOUT VRECT sky130_fd_pr__cap_mim_m3_1 w=38 l=38 m=1
XRB1 FBOUT RB1 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
XRB12 RB11 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1

* ---- OTA: PMOS input five-transistor OTA, 0.4 uA tail
* IB diode one lvt unit (W/L 2/2, weak inversion, IB pin ~VRECT-0.5 V at 0.5 uA)
* tail 0.8 unit: with 8.2 nF on VRECT the loop crosses unity between the
* shunt-gate and VRECT poles, and gm/CC sets the zero where the Miller path
* takes over (lim_pm at 100 uA)
XMBI IB IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 TAIL IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
* pair lvt W/L 16/1, weak inversion: gm near I/(n Vt) for the clamp's
* return, 16 um2 a device for offset; L 1 keeps the output resistance low,
* so the shunt-gate pole stays above a few kHz with 8.2 nF on VRECT
XM1 DA FBIN TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 OTAO VREF TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS mirror load W/L 2/4: tap above VREF -> less current in DA -> OTAO rises -> shunt on
* 8 um2 a device: the mirror's share of the offset as the pair's
XM3 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OTAO DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail steering: XOD takes the whole tail while RG is low, so the OTA neither
*   sinks nor sources; as RG rises past ~0.3-0.45 V the tail moves to the pair
*   over ~15 us, and the OTA's sink on the shunt gate comes in as a current.
*   lvt W/L 0.42/1: strong enough to pull TAIL below the pair's turn-on at
*   RG = 0, weak enough to let go early in the ramp (W/L 4/0.5 let go at
*   RG ~0.5 V, after the coarse sink had faded: VOUT -2.2 % at ff_hot)
XOD VSS RG TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- shunt-gate floor: under the clamp the OTA sinks its whole tail and
* the follower XFL holds OTAO just below the shunt's threshold, so a
* returning carrier meets a conducting shunt, not a gate slewing up from VSS.
* Floor = V(FR) - n Vt ln(I_tail / I_F); XFR is a fifth of the shunt (4 of
* its fingers), XFA is XFL's twin. The follower's share at the loop's
* operating point falls as 1 / I_shunt (a few nA at 10 uA).
* I_F 0.1 uA: lvt W/L 0.42/2 off the IB diode
XFI FA IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFA FA FA FR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR FR FR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XFL VRECT FA OTAO VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- RDY gating: the OTA reaches the shunt gate only with RDY high
* series switch W/L 2/0.15: ~10 kOhm at VGS 1.3 V, pole with the shunt gate > 10 MHz
XSW OTAO RDY SGOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt gate pull-down while RDY is low: a sink kept in saturation, so the
* trip does not move with the shunt gate voltage. XBP (gate RG) feeds it
* while RG is low: no bias or reference needed, no current once RG is up.
* Let the coarse sink fade with RG, not cut at RDY: cut at once, the OTA's
* weaker sink took over and the coarse level fell 0.09-0.17 V within 1 us,
* VOUT with it (6.1 % at tt, 10.5 % at ss_cold).
* XBP is lvt and long (l=16), so it
* still conducts at VRECT ~0.9 V in the cold. As a regular pfet (l=10) it gave
* only nA there, and at onset the Miller capacitor lifted the shunt gate with
* VRECT: a 0.2 mA source stalled at 0.89-1.15 V for 50 us at ss_cold.
XBP PB RG VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB PB PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD SGOUT PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- shunt: W/L 200/0.5 sinks >= 2 mA at VGS 0.9 V (ff 85 C) and 0.8 V (ss -20 C);
* L 0.5 keeps its off-leakage at 85 C in the nA range
XMS VRECT SGIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- coarse clamp: diode stack VRECT -> PD1 -> PD2 -> ND, no bias, no reference
* PD1 is bypassed by PBY while RDY is low (gate RG: on while RG is low)
XPD1 K1 K1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBY K1 RG VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slow hand-over: the bypass's gate RG follows RDY up slowly, so the coarse
*   level climbs from its RDY-low value to above the fine level over ~10 us
*   instead of letting VRECT jump (a fast jump moved VREF, and VOUT, with it).
*   Up: ~13 nA from the IB mirror (lvt W/L 0.42/16 against the 2/2 diode) into
*   1 pF, about 13 mV/us; PBY turns off over the last ~0.3 V below VRECT.
*   At twice that rate VOUT left its 2 % band during the hand-over at ff_hot
*   (+2.06 %, from the LDO's supply rejection at low frequency); at this rate
*   +1.05 %, the hand-over ending 67 us after power-up at 1.6 V.
*   RG also fades the coarse sink (XBP) and steers the OTA's tail in (XOD).
*   Down: XRD (gate RDYB) empties RG at once, so a fall of RDY (brown-out)
*   brings the low clamp, its sink and the idle OTA back at once.
XRC RG IB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD RG RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RDY inverter
XIRP RDYB RDY VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCRG RG VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
XPD2 S S K1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND S S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP2 mirrors the stack current x5 into the shunt gate against the weak pull-down
* XPD: the shunt turns on once 5 I_stack > I_XPD, a single high-impedance
* node, so the coarse loop is a two-pole loop (SG, VRECT) split by CC
XMP2 SGOUT S K1 VRECT sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Miller across the shunt, for both loops: the fine loop (through XSW) needs
* CC > 3 x gm1 CRECT/gmS ~ 1.5 pF with the lead's tap gain of ~1, the coarse
* one CC > 3 gSG CRECT/gmS, gSG = I_XPD/(2 n Vt); 2 pF. On SG, not on the OTA
* output: with RDY low the OTA is cut off from it. More than 2 pF lifts the
* shunt's gate with VRECT at power-up for longer than XPD can bear: at 3 pF a
* 1 us ramp to 1.6 V settled VOUT in 10.2 us at ss_cold (9.9 us at 2 pF).
XCC SGOUT VRECT sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=1

* ---- estimated wire loads
CW1 SGOUT VSS 20f $ estimated wire load
CW2 OTAO VSS 10f $ estimated wire load
CW3 FBOUT VSS 10f $ estimated wire load
CW4 FBIN VSS 5f $ estimated wire load
CW5 S VSS 5f $ estimated wire load
CW6 RG VSS 5f $ estimated wire load
.ends limiter_core
