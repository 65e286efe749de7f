* Bandgap loop gain
* Rows: bgr_pm (locked; pm_deg, with 12 kOhm on VOUT) and bgr_pm_load_spread
* (the project's own): the same loop with 11.9 kOhm (pm_alt_deg), a change
* that moves the loop's own operating point by under 0.1 %; the two margins
* must agree (pm_load_spread_deg).
* Operating point: the settled started state. Each load is powered up from
* zero (VRECT's source from 0 to the corner's supply in 1 us through 10 Ohm,
* 400 us: start-up, RDY and the limiter's hand-over); the last values of the
* nodes below become nodesets, and the op iterates from them to the DC
* solution. Without them Newton's iteration fails, and ngspice's transient
* operating point, its last resort, leaves nodes held only by leakage (the
* limiter's coarse stack, the ready delay) off their DC values; its margin
* moved by up to 10 deg with a 1 % change of the load (design notes, bandgap
* loop bench). ngspice names its way in the log ("Transient op started");
* the load spread is the row that sees it.
.include benches/fixture.spice
.include benches/trim_code.spice
.param rload=12k
VS vs 0 DC {vdd} PWL(0 0 1u {vdd})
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
* nodesets: the power-up's last values (0 before it), one a node of the list
* nsl below, in its order
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0
+ ns12=0 ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0
+ ns23=0 ns24=0 ns25=0 ns26=0 ns27=0 ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0
+ ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0 ns41=0 ns42=0 ns43=0 ns44=0
+ ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0
+ ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0
+ ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0
+ ns78=0 ns79=0 ns80=0 ns81=0 ns82=0 ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0
+ ns89=0 ns90=0 ns91=0 ns92=0 ns93=0 ns94=0 ns95=0 ns96=0 ns97=0 ns98=0 ns99=0
+ ns100=0 ns101=0 ns102=0 ns103=0
.nodeset v(vrect)={ns1} v(vref)={ns2} v(vout)={ns3} v(oain)={ns4}
+ v(oaout)={ns5} v(vb)={ns6} v(rdy)={ns7} v(ibl)={ns8} v(ibm)={ns9}
+ v(t0)={ns10} v(t1)={ns11} v(t2)={ns12} v(t3)={ns13} v(t4)={ns14}
+ v(xb.va)={ns15} v(xb.vc)={ns16} v(xb.pgf)={ns17} v(xb.pf1)={ns18}
+ v(xb.pb)={ns19} v(xb.nb)={ns20} v(xb.ibo)={ns21} v(xb.pl)={ns22}
+ v(xb.pw)={ns23} v(xb.rdyb)={ns24} v(xb.t1)={ns25} v(xb.t2)={ns26}
+ v(xb.t3)={ns27} v(xb.t4)={ns28} v(xb.t5)={ns29} v(xb.t6)={ns30}
+ v(xb.g0)={ns31} v(xb.g1)={ns32} v(xb.g2)={ns33} v(xb.g3)={ns34}
+ v(xb.g4)={ns35} v(xb.w0)={ns36} v(xb.w1)={ns37} v(xb.w2)={ns38}
+ v(xb.w3)={ns39} v(xb.w4)={ns40} v(xb.y0)={ns41} v(xb.y1)={ns42}
+ v(xb.y2)={ns43} v(xb.y3)={ns44} v(xb.y4)={ns45} v(xb.z0)={ns46}
+ v(xb.z1)={ns47} v(xb.z2)={ns48} v(xb.z3)={ns49} v(xb.z4)={ns50}
+ v(xb.xoa.x)={ns51} v(xb.xoa.y)={ns52} v(xb.xoa.cz)={ns53}
+ v(xb.xoa.tl)={ns54} v(xb.xoa.k1)={ns55} v(xb.xoa.k2)={ns56}
+ v(xb.xoa.k3)={ns57} v(xb.xsu.d)={ns58} v(xb.xsu.e)={ns59} v(xb.xsu.s)={ns60}
+ v(xb.xsu.k)={ns61} v(xb.xsu.dn)={ns62} v(xb.xsu.cu)={ns63}
+ v(xb.xsu.cd)={ns64} v(xb.xsu.p0)={ns65} v(xb.xsu.p1)={ns66}
+ v(xb.xsu.rn)={ns67} v(xb.xsu.k1)={ns68} v(xb.xsu.k2)={ns69}
+ v(xb.xsu.k3)={ns70} v(xb.xsu.k4)={ns71} v(xb.xsu.k5)={ns72}
+ v(xb.xsu.k6)={ns73} v(xb.xsu.k7)={ns74} v(xl.fb)={ns75} v(xl.gate)={ns76}
+ v(xl.x1.tail)={ns77} v(xl.x1.n1)={ns78} v(xl.x1.n2)={ns79}
+ v(xl.x1.d2)={ns80} v(xl.x1.s5)={ns81} v(xl.x1.s6)={ns82} v(xl.x1.bn)={ns83}
+ v(xl.x1.bnc)={ns84} v(xl.x1.bp)={ns85} v(xl.x1.ng)={ns86} v(xl.x1.xr)={ns87}
+ v(xl.x1.rm1)={ns88} v(xl.x1.rm2)={ns89} v(xl.x1.rr1)={ns90}
+ v(xl.x1.rr2)={ns91} v(xlim.fb)={ns92} v(xlim.sg)={ns93}
+ v(xlim.x1.otao)={ns94} v(xlim.x1.tail)={ns95} v(xlim.x1.da)={ns96}
+ v(xlim.x1.fa)={ns97} v(xlim.x1.fr)={ns98} v(xlim.x1.k1)={ns99}
+ v(xlim.x1.s)={ns100} v(xlim.x1.pb)={ns101} v(xlim.x1.rg)={ns102}
+ v(xlim.x1.rdyb)={ns103}
.control
* the nodes of the nodesets ns1, ns2, ... in order: top level, bandgap core,
* trim segment, op-amp, start-up, LDO, limiter: every node the blocks' files
* name, but the inner taps of R2, R3, the op-amp's string and the limiter's
* divider (at ff_cold_175 Newton's iteration failed without the trim
* switches' nodes)
set nsl = ( vrect vref vout oain oaout vb rdy ibl ibm t0 t1 t2 t3 t4 )
set nsl = ( $nsl xb.va xb.vc xb.pgf xb.pf1 xb.pb xb.nb xb.ibo xb.pl xb.pw )
set nsl = ( $nsl xb.rdyb )
set nsl = ( $nsl xb.t1 xb.t2 xb.t3 xb.t4 xb.t5 xb.t6 xb.g0 xb.g1 xb.g2 xb.g3 )
set nsl = ( $nsl xb.g4 xb.w0 xb.w1 xb.w2 xb.w3 xb.w4 xb.y0 xb.y1 xb.y2 xb.y3 )
set nsl = ( $nsl xb.y4 xb.z0 xb.z1 xb.z2 xb.z3 xb.z4 )
set nsl = ( $nsl xb.xoa.x xb.xoa.y xb.xoa.cz xb.xoa.tl xb.xoa.k1 xb.xoa.k2 )
set nsl = ( $nsl xb.xoa.k3 )
set nsl = ( $nsl xb.xsu.d xb.xsu.e xb.xsu.s xb.xsu.k xb.xsu.dn xb.xsu.cu )
set nsl = ( $nsl xb.xsu.cd xb.xsu.p0 xb.xsu.p1 xb.xsu.rn xb.xsu.k1 xb.xsu.k2 )
set nsl = ( $nsl xb.xsu.k3 xb.xsu.k4 xb.xsu.k5 xb.xsu.k6 xb.xsu.k7 )
set nsl = ( $nsl xl.fb xl.gate xl.x1.tail xl.x1.n1 xl.x1.n2 xl.x1.d2 )
set nsl = ( $nsl xl.x1.s5 xl.x1.s6 xl.x1.bn xl.x1.bnc xl.x1.bp xl.x1.ng )
set nsl = ( $nsl xl.x1.xr xl.x1.rm1 xl.x1.rm2 xl.x1.rr1 xl.x1.rr2 )
set nsl = ( $nsl xlim.fb xlim.sg xlim.x1.otao xlim.x1.tail xlim.x1.da )
set nsl = ( $nsl xlim.x1.fa xlim.x1.fr xlim.x1.k1 xlim.x1.s xlim.x1.pb )
set nsl = ( $nsl xlim.x1.rg xlim.x1.rdyb )
save $nsl vi#branch
set allok = 1
* the row's load, then 1 % less
foreach rl 12e3 11.9e3
destroy all
alterparam rload = $rl
set sfx = ""
if $rl ne 12e3
  set sfx = "_alt"
end
* power-up from zero, no nodesets
let k = 0
foreach nd $nsl
  let k = k + 1
  set kk = "$&k"
  alterparam ns$kk = 0
end
reset
tran 50n 400u 0 1u
let w = length(time) - 1
let vref_pu = v(vref)[w]
let vout_pu = v(vout)[w]
set vref_pus = "$&vref_pu"
set vout_pus = "$&vout_pu"
* its last values as nodesets
let k = 0
foreach nd $nsl
  let k = k + 1
  set kk = "$&k"
  let x = v($nd)[w]
  alterparam ns$kk = $&x
end
reset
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
* the settled power-up's state: VREF and VOUT as it left them
let dpu_uv = max(abs(vref_op - $vref_pus), abs(vout_op - $vout_pus)) * 1e6
echo "op_from_powerup_uv{$sfx} = $&dpu_uv"
if dpu_uv gt 100
  let ok = 0
end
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
* each ac finds its operating point again from the same nodesets: it must be
* the one checked
let gp1 = @m.xb.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
let gp2 = @m.xb.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
let same = (abs(gp1 - $fp1) lt 1e-4 * abs($fp1)) and (abs(gp2 - $fp2) lt 1e-3)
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
