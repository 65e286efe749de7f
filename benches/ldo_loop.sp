LDO loop gain
.include benches/fixture.spice
.include benches/trim_code.spice
.param iload = 0
VS vs 0 {vdd}
RS vs vrect 10
XBG vrect vref ibl ibm rdy t4 t3 t2 t1 t0 0 bandgap
XLIM vrect vref ibm rdy 0 limiter
XL vrect vref vout ibl 0 fbout fbin gout gin ldo_core
* Tian probes: at the divider, x = fbout (driver), y = fbin (load); at the
* pass gate, x = gout (the amplifier and its Miller capacitor), y = gin
* (the pass device). Every loop passes the gate; the divider break misses a
* local loop around the pass device (a cascode-compensated variant read
* 88 deg there and 6 deg at the gate, design notes).
VI fbin fbout DC 0 AC 0
II 0 fbin DC 0 AC 0
VIG gin gout DC 0 AC 0
IIG 0 gin DC 0 AC 0
CL vout 0 100p
IL vout 0 {iload}
XF vout t4 t3 t2 t1 t0 0 fuses code={code_typ}
* wire loads of the top level 
CWVREF vref 0 30f
CWIBL ibl 0 20f
CWIBM ibm 0 20f
CWRDY rdy 0 20f
CWVOUT vout 0 50f
* the started state as hints (as in the chain bench): core at its started levels,
* start-up released (D low), its ready delay charged (CD high, RN low, RDY
* high), the limiter's hand-over node RG charged; they fix nothing
.nodeset v(xbg.x1.va)=0.7 v(xbg.vb)=0.7 v(xbg.x1.vc)=0.65 v(xbg.pg)={vdd-0.9}
+ v(vref)=0.6 v(vout)=1.2 v(fbout)=0.6 v(fbin)=0.6
+ v(xbg.x1.xsu.d)=0.24 v(xbg.x1.xsu.cd)={0.9*vdd} v(xbg.x1.xsu.rn)=0 v(rdy)={vdd}
+ v(xlim.x1.rg)={vdd} v(xlim.x1.rdyb)=0
.options savecurrents=0
.save v(fbin) i(vi) v(gin) i(vig) v(vout) v(vref) v(rdy) v(vrect) v(xbg.vb) v(xbg.x1.vc) v(xlim.x1.rg)
.control
* Take the operating point from a 400 us power-up when Newton's own steps
* fail: gmin and source stepping pass through the coarse clamp's state, and
* ngspice's fallback transient of 10 us leaves the limiter's hand-over node
* RG near VSS (design notes, loop fixtures).
optran 1 1 1 50n 400u 0
* figures kept in variables: vectors stay with their run's plot
set pmmin = 1000
set ugfmin = 1e12
set ugfmax = 0
set allok = 1
foreach ua 0 10 100 300
  destroy all
  let il = $ua * 1e-6
  alterparam iload = $&il
  reset
  op
  let vo = v(vout)
  let vr = v(vref)
  let rd = v(rdy)
  let vs = v(vrect)
  let vr1 = v(xbg.vb) - v(xbg.x1.vc)
  let rg = v(xlim.x1.rg)
  * the started state: VREF on its branch, RDY high, the PNP branch on, the
  * limiter's hand-over over
  let ok = (vr gt 0.55) and (vr lt 0.65) and (rd gt 0.9 * vs) and (vr1 gt 0.02) and (rg gt vs - 0.05)
  set okv = "$&ok"
  if ok lt 0.5
    set allok = 0
  end
  echo "ldo_loop: load $ua uA vout $&vo vref $&vr rdy $&rd vrect $&vs v(R1) $&vr1 started $&ok"
  * run 1 (ac1): voltage injection; run 2 (ac2): current injection
  * the state's fingerprint: the reference branch's current and the RDY
  * buffer's input; each ac finds its operating point again, and it must be
  * the one checked
  let fp1 = @m.xbg.x1.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
  let fp2 = @m.xbg.x1.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
  set fp1 = "$&fp1"
  set fp2 = "$&fp2"
  set pmu = 1000
  foreach br 1 2
    if $br eq 1
      set brn = fb
      set vsrc = vi
      set isrc = ii
      set ynode = fbin
    else
      set brn = gate
      set vsrc = vig
      set isrc = iig
      set ynode = gin
    end
    alter $vsrc acmag = 1
    alter $isrc acmag = 0
    ac dec 40 10 1g
    set pa = "$curplot"
    alter $vsrc acmag = 0
    alter $isrc acmag = 1
    ac dec 40 10 1g
    alter $isrc acmag = 0
    let gp1 = @m.xbg.x1.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
    let gp2 = @m.xbg.x1.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
    let same = (abs(gp1 - $fp1) lt 0.01 * abs($fp1)) and (abs(gp2 - $fp2) lt 0.01)
    if same lt 0.5
      echo "ldo_loop: load $ua uA, break $brn: the ac analysis found another operating point"
      set okv = 0
      set allok = 0
    end
    let vy1 = {$pa}.v($ynode)
    let iv1 = {$pa}.i($vsrc)
    let vy2 = v($ynode)
    let iv2 = i($vsrc)
    let t = -1/(1-1/(2*(iv1*vy2 - vy1*iv2) + vy1 + iv2))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * every crossing of |T| = 1; the least margin of them, and the lowest
    * crossing
    let n = length(tdb)
    let pmb = 1000
    let ugf = 0
    let i = 1
    while i lt n
      if tdb[i-1] * tdb[i] le 0
        let fr = tdb[i-1] / (tdb[i-1] - tdb[i])
        let phx = tph[i-1] + fr * (tph[i] - tph[i-1])
        let pmx = 180 + phx
        let pmx = pmx - 360 * floor((pmx + 180) / 360)
        let pmx = abs(pmx)
        if pmx lt pmb
          let pmb = pmx
        end
        if ugf eq 0
          let ugf = real(frequency[i])
        end
      end
      let i = i + 1
    end
    if ugf eq 0
      echo "ldo_loop: load $ua uA, break $brn: no crossing of unity"
      let pmb = 0
      set allok = 0
    end
    echo "pm_{$ua}ua_{$brn}_deg = $&pmb"
    echo "ugf_{$ua}ua_{$brn}_hz = $&ugf"
    if $br eq 1
      set ugfb = "$&ugf"
    end
    if pmb lt $pmu
      set pmu = "$&pmb"
    end
  end
  let pm = $pmu
  let ugf = $ugfb
  if $okv lt 0.5
    let pm = 0
  end
  echo "pm_{$ua}ua_deg = $&pm"
  if pm lt $pmmin
    set pmmin = "$&pm"
  end
  if ugf lt $ugfmin
    set ugfmin = "$&ugf"
  end
  if ugf gt $ugfmax
    set ugfmax = "$&ugf"
  end
end
* the least margin (row ldo_pm); 0 if any point was not the started state
echo "started_ok = $allok"
echo "pm_min_deg = $pmmin"
echo "ugf_min_hz = $ugfmin"
echo "ugf_max_hz = $ugfmax"
.endc
.end
