* Limiter loop fixture
* Shared by lim_loop and clamp_loop
* The rectifier's stand-in: a current source IF (ifeed, set by the bench so
* that the shunt takes the wanted current) in parallel with the rectifier's
* output resistance at the clamp and its storage. The resistance is dV/dI of
* the schematic rectifier plus L-match at +3 dBm between 1.80 and 1.90 V
* (design notes, rectifier output resistance): 25.5 kOhm tt, 29.0 kOhm ss_cold, 12.1 kOhm ff_hot,
* told by the corner's vdd as the chain bench does. The storage is the
* rectifier's own, four MIM capacitors of 7.4 pF (29.6 pF, moving with the
* corner's capacitance). The tag's own storage on VRECT, off the macro, is
* a plain capacitor CS of cs (none by default; 6.8 nF is the design value).
* The macro's other blocks on the same VRECT: the bandgap (started; VREF,
* IB_LIM and RDY to the limiter), the LDO with 100 pF and 100 uA on VOUT, the
* fuse bank at code 16 from VOUT, the top level's wire loads.
* The bench places the limiter, XLIM, with its RDY wired as it needs.
* VRECT held at 1.85 V by a stiff source (the shunt's reach): stiff = 1.
* A step of the stand-in's current, ISTEP (istep at 2 us, 10 ns edges), is
* zero at the operating point and in AC.
* Breaks: FBOUT/FBIN (divider tap to OTA) and SGOUT/SGIN (shunt gate), each
* a 0 V probe source VIF/VIS plus a probe current source IIF/IIS into the
* load side; the bench sets which one carries the AC.
.include benches/fixture.spice
.include benches/trim_code.spice
.param rout={vdd < 1.5 ? 29.0k : (vdd > 1.7 ? 12.1k : 25.5k)}
.param ifeed=300u istep=0 stiff=0 cs=0
IF 0 vrect {ifeed}
ISTEP 0 vrect DC 0 PULSE(0 {istep} 2u 10n 10n 1 2)
RPR vrect 0 {rout}
XCO1 vrect 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO2 vrect 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO3 vrect 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
XCO4 vrect 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=86 m=1
* the tag's storage on VRECT, off the macro (cs: 0 or up to 8.2 nF)
CS vrect 0 {cs}
VST vst 0 1.85
RST vst vrect {1m + (1-stiff)*1e15}
XBG vrect vref ibl ibm rdy t4 t3 t2 t1 t0 0 bandgap
XL vrect vref vout ibl 0 ldo
CL vout 0 100p
RLOAD vout 0 12k
XF vout t4 t3 t2 t1 t0 0 fuses code={code_typ}
VIF fbin fbout DC 0 AC 0
IIF 0 fbin DC 0 AC 0
VIS sgin sgout DC 0 AC 0
IIS 0 sgin DC 0 AC 0
* wire loads of the top level 
CWVREF vref 0 30f
CWIBL ibl 0 20f
CWIBM ibm 0 20f
CWRDY rdy 0 20f
CWVOUT vout 0 50f
* hints toward the started state (as in the chain bench): core at its started
* levels, start-up released (D low), ready delay charged (CD high, RN low,
* RDY high); VRECT and the limiter's hand-over node RG from the bench
* (vrn, rgn); they fix nothing, and each bench checks the state it finds
.param vrn=1.85 rgn=1.85
.nodeset v(xbg.x1.va)=0.7 v(xbg.vb)=0.7 v(xbg.x1.vc)=0.65 v(xbg.pg)={vrn-0.9}
+ v(vref)=0.6 v(vout)=1.2 v(vrect)={vrn} v(fbout)=0.6 v(fbin)=0.6
+ v(xbg.x1.xsu.d)=0.24 v(xbg.x1.xsu.cd)={0.9*vrn} v(xbg.x1.xsu.rn)=0 v(rdy)={vrn}
+ v(xlim.rg)={rgn}
