* Bandgap loop gain
* Rows: bgr_pm (locked; pm_deg, with 12 kOhm on VOUT) and bgr_pm_load_spread
* (the project's own): the same loop with 11.9 kOhm (pm_alt_deg), a change
* that moves the loop's own operating point by under 0.1 %; the two margins
* must agree (pm_load_spread_deg).
.include benches/fixture.spice
.include benches/trim_code.spice
.param rload=12k
VS vs 0 {vdd}
RS vs vrect 10
XB vrect vref ibl ibm rdy t4 t3 t2 t1 t0 0 oaout oain vb vb bandgap_core
XL vrect vref vout ibl 0 ldo
XLIM vrect vref ibm rdy 0 limiter
CL vout 0 100p
RLOAD vout 0 {rload}
XF vout t4 t3 t2 t1 t0 0 fuses code={code_typ}
* wire loads of the top level 
CWVREF vref 0 30f
CWIBL ibl 0 20f
CWIBM ibm 0 20f
CWRDY rdy 0 20f
CWVOUT vout 0 50f
* Tian probe: x = oaout (driver), y = oain (load)
VI oain oaout DC 0 AC 1
II 0 oain DC 0 AC 0
* operating point hints near the started state (the off line is a solution
* too): core levels, start-up released (D low), ready delay charged (CD
* high, RN low, RDY high), the limiter's hand-over node RG charged
.nodeset v(xb.va)=0.62 v(vb)=0.62 v(xb.vc)=0.57 v(oain)={vdd-0.75} v(vref)=0.6
+ v(vout)=1.2 v(xb.xsu.d)=0.24 v(xb.xsu.cd)={0.9*vdd} v(xb.xsu.rn)=0 v(rdy)={vdd}
+ v(xlim.x1.rg)={vdd} v(xlim.x1.rdyb)=0
.control
* Take the operating point from a 400 us power-up when Newton's own steps
* fail: gmin and source stepping pass through the coarse clamp's state, and
* ngspice's fallback transient of 10 us leaves the limiter's hand-over node
* RG near VSS (design notes, loop fixtures).
optran 1 1 1 50n 400u 0
set allok = 1
* the row's load, then 1 % less
foreach rl 12e3 11.9e3
destroy all
alterparam rload = $rl
reset
set sfx = ""
if $rl ne 12e3
  set sfx = "_alt"
end
op
* the core must sit in its wanted state (VREF near 0.6 V, V(R1) = dVBE)
let vref_op = v(vref)
let vr1_op = v(vb) - v(xb.vc)
let rdy_op = v(rdy)
let vrect_op = v(vrect)
let vout_op = v(vout)
let rg_op = v(xlim.x1.rg)
echo "vref_op{$sfx} = $&vref_op"
echo "vr1_op_v{$sfx} = $&vr1_op"
echo "rdy_op_v{$sfx} = $&rdy_op"
echo "vout_op_v{$sfx} = $&vout_op"
* the started state: VREF on its branch, RDY high, the PNP branch on, the
* limiter's hand-over over
let ok = (vref_op gt 0.55) and (vref_op lt 0.65) and (rdy_op gt 0.9 * vrect_op) and (vr1_op gt 0.02) and (rg_op gt vrect_op - 0.05)
set okv = "$&ok"
echo "started_ok{$sfx} = $&ok"
* the op-amp's systematic input offset as the loop leaves it: VB - VA at the
* operating point, no mismatch (design review R4 budgets its drift over the
* corners at 0.3 mV)
let vos_mv = (v(vb) - v(xb.va)) * 1000
echo "opamp_offset_mv{$sfx} = $&vos_mv"
let fp1 = @m.xb.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
let fp2 = @m.xb.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
set fp1 = "$&fp1"
set fp2 = "$&fp2"
alter VI acmag = 1
alter II acmag = 0
ac dec 40 10 1g
set pa = "$curplot"
alter VI acmag = 0
alter II acmag = 1
ac dec 40 10 1g
* each ac finds its operating point again: it must be the one checked
let gp1 = @m.xb.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
let gp2 = @m.xb.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
let same = (abs(gp1 - $fp1) lt 0.01 * abs($fp1)) and (abs(gp2 - $fp2) lt 0.01)
if same lt 0.5
  echo "bgr_loop: the ac analysis found another operating point"
  set okv = 0
end
let vy1 = {$pa}.v(oain)
let iv1 = {$pa}.i(vi)
let vy2 = v(oain)
let iv2 = i(vi)
let t = -1/(1-1/(2*(iv1*vy2 - vy1*iv2) + vy1 + iv2))
let tmag = db(t)
let tph = 180/pi*cph(t)
let t0_db = tmag[0]
echo "t0_db{$sfx} = $&t0_db"
* row bgr_pm: bandgap op-amp loop phase margin
meas ac ugf_hz{$sfx} when tmag=0 fall=1
meas ac ph_ugf{$sfx} find tph when tmag=0 fall=1
let pm = 180 + ph_ugf{$sfx}
* not the started state: the margin of another state is no figure
if $okv lt 0.5
  let pm = 0
  set allok = 0
end
if $rl eq 12e3
  set pm12 = "$&pm"
  echo "pm_deg = $&pm"
else
  echo "pm_alt_deg = $&pm"
  let spread = abs(pm - $pm12)
  * a point not in the started state gives no spread
  if $allok lt 0.5
    let spread = 180
  end
  echo "pm_load_spread_deg = $&spread"
end
end
.endc
.end
