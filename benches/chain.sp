* Whole chain at +3 dBm
.include cells/nanoharvest.spice
.include benches/lmatch.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param f0=915e6 arf=0.894
* presets from the settled DC solution of this netlist
* The rectifier stands in as its mean output current at the 1.85 V clamp,
* and S1, S2 sit at their settled shares of it (a rectifier-alone run of the
* extracted layout, VRECT held, cycles 201-300); the corner is told by vdd.
.param ipre={vdd < 1.5 ? 488u : (vdd > 1.7 ? 551u : 523u)}
.param fs1=0.346 fs2=0.684 pvr=1.85
.csparam pvr_c={pvr}
* differential 50 Ohm source: 0.894 V peak open circuit is +3 dBm available
VP SP0 0 SIN(0 {arf/2} {f0})
VN SN0 0 SIN(0 {-arf/2} {f0})
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
* the rectifier's settled output, for the preset only
IPRE 0 VRECT PWL(0 {ipre} 1n 0)
.ic v(xdut.xrect.s1)={fs1*pvr} v(xdut.xrect.s2)={fs2*pvr}
* the start-up released (comparator output D at its low level, 0.2-0.26 V
* for VRECT 1.6-1.95 V at tt after a ramp) and its ready delay charged (CD
* well above the buffer's threshold), so RDY is high: a DC solution alone can
* leave this hysteretic path at a balance point between its two states (D
* 0.69 V was seen). CD at 0.9 of the clamp level, not at it: with CD at the
* clamp level the DC solution failed at ss_cold and ngspice fell back to a
* transient operating point with RDY low. The limiter's hand-over node RG
* (charged to VRECT once RDY is high) is preset at the clamp level for the
* same reason (0.95 of it failed at ss_cold once RG's charge was 13 nA).
* The hints on the core (started levels) help the DC solution; they fix
* nothing.
.param frg=1
.ic v(xdut.xbg.x1.xsu.d)=0.24 v(xdut.xbg.x1.xsu.cd)={0.9*pvr} v(xdut.xlim.x1.rg)={frg*pvr}
.nodeset v(xdut.xbg.x1.va)=0.7 v(xdut.xbg.vb)=0.7 v(xdut.xbg.x1.vc)=0.65 v(xdut.xbg.pg)={pvr-0.9}
+ v(xdut.vref)=0.6 v(vout)=1.2
.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref)
.control
* The DC solution with these presets is sensitive to them: where it fails,
* ngspice falls back to a transient operating point that can leave RDY low.
* So RG's preset is tried at several fractions of the clamp level, each by
* a 2 ps run, until the solution is the regulating state (RDY high, VREF
* within 0.55-0.65 V, VRECT within 30 mV of the clamp's level); the full
* run below uses the first that is, and reports 100 % if none is. A
* solution can leave the coarse stack's bypass on, VRECT near 1.73 V (seen
* at ss_cold with R and C low), which the VRECT test refuses; RG above
* VRECT, the last try, gave the regulating state there.
set pfound = 0
foreach fr 1 0.97 0.93 0.9 0.85 1.05
  if $pfound lt 1
    alterparam frg = $fr
    reset
    tran 1p 2p
    let r0 = v(xdut.rdy)[0]
    let v0 = v(vrect)[0]
    let f0 = v(xdut.vref)[0]
    let ok0 = (r0 gt 0.9 * v0) and (f0 gt 0.55) and (f0 lt 0.65) and (abs(v0 - pvr_c) lt 0.03)
    if ok0 gt 0.5
      set pfound = 1
      echo "preset_rg_fraction = $fr"
    end
  end
end
* the transient's own operating point is the DC solution with IPRE and the
* S1, S2 presets: 300 cycles of 1.0929 ns at 1/50 cycle steps
tran 21.86p 327.87n 0 21.86p
let tp = 1/915e6
let t1 = 200*tp
let t1b = 220*tp
let t2a = 280*tp
let t2 = 300*tp
let pv = v(vrect)[0]
let pvo = v(vout)[0]
let prdy = v(xdut.rdy)[0]
let pvref = v(xdut.vref)[0]
echo "preset_vrect_v = $&pv"
echo "preset_vout_v = $&pvo"
echo "preset_rdy_v = $&prdy"
echo "preset_vref_v = $&pvref"
meas tran vo_max max v(vout) from=$&t1 to=$&t2
meas tran vo_min min v(vout) from=$&t1 to=$&t2
meas tran vrect_max_v max v(vrect) from=$&t1 to=$&t2
meas tran vr_a avg v(vrect) from=$&t1 to=$&t1b
meas tran vr_b avg v(vrect) from=$&t2a to=$&t2
meas tran vo_a avg v(vout) from=$&t1 to=$&t1b
meas tran vo_b avg v(vout) from=$&t2a to=$&t2
* rows chain_vout_typ and chain_vout: the larger of the two excursions
let e1 = abs(vo_max - 1.2)
let e2 = abs(vo_min - 1.2)
let err = 100 * (e1 + e2 + abs(e1 - e2)) / 2 / 1.2
* a preset that is not the regulating state (RDY low, or VREF off the
* started branch) measures something else: the run reports 100 %
let pok = (prdy gt 0.9 * pv) and (pvref gt 0.55) and (pvref lt 0.65)
echo "preset_ok = $&pok"
if pok lt 0.5
  let err = 100
end
echo "vout_err_pct = $&err"
* slopes between the mean of cycles 201-220 and of 281-300, in V/us (R6)
let dt = (t2a - t1) * 1e6
let sr = (vr_b - vr_a) / dt
let so = (vo_b - vo_a) / dt
echo "vrect_slope_v_per_us = $&sr"
echo "vout_slope_v_per_us = $&so"
.endc
.end
