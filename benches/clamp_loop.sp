Coarse clamp loop gain
* Row lim_coarse_pm (the project's own): the
* coarse clamp, which holds VRECT while RDY is low (the diode stack PD1-PD2-ND
* mirrored by MP2 onto the shunt gate against the sink XPD), is a feedback
* loop; its least phase margin over shunt currents 10 uA, 100 uA, 1 mA and
* 2 mA, with no storage on VRECT and with the tag's 8.2 nF
* (coarse_pm_min_nocs_deg, coarse_pm_min_cs_deg; the worse of the two is
* coarse_pm_min_deg).
* Fixture: the limiter loop fixture with the limiter's RDY wired to VSS
* while the bandgap runs started, its own RDY on its wire load (RDY low
* exists at DC only with the start-up's kick on; the ready delay that keeps
* it low after the core has started is a transient). The bandgap still gives
* VREF and IB_LIM.
* One copy of limiter_core, probed twice at the same operating point (Tian);
* x = SGOUT (driver), y = SGIN (the shunt's gate); the tap break is closed.
* Every crossing of |T| = 1 is judged (the Miller loop through CC crosses
* too); the margin printed is the least of them.
* Each point sets the stand-in's current so that the shunt takes the wanted
* current (up to four operating points, each correcting the feed by the
* shunt's shortfall, until within 2 %), then checks the state: VREF within
* 0.55-0.65 V, the dVBE resistor R1 above 20 mV (bandgap started), the
* limiter's hand-over node RG low (PD1 bypassed: the coarse level of RDY
* low), the shunt within 5 % of its target. A point that is not
* in that state prints a margin of 0.
.include benches/lim_fixture.spice
XLIM vrect vref ibm 0 0 fbout fbin sgout sgin limiter_core
.save v(vrect) v(vref) v(rdy) v(fbout) v(fbin) v(sgin) v(xbg.vb) v(xbg.x1.vc) v(xlim.rg) i(vif) i(vis)
.control
let rv = @rpr[resistance]
set rv = "$&rv"
echo "clamp_loop: rectifier stand-in $rv Ohm"
set pmmin = 1000
set allok = 1
alterparam rgn = 0
alterparam vrn = 1.7
* no storage on VRECT, then the tag's largest, 8.2 nF (CS of the fixture)
foreach cs 0 8.2e-9
alterparam cs = $cs
set lab = ""
if $cs gt 0
  set lab = "_cs"
  * with the storage the fallback's 10 us transient ends with VRECT still
  * charging (8.2 nF takes about 75 us at these feeds) and the operating
  * point lands in another state; RDY is tied low here, so a power-up of
  * 400 us reaches the same coarse-clamp state as without storage
  optran 1 1 1 50n 400u 0
end
set pmc = 1000
foreach ua 10 100 1000 2000
  destroy all
  * feed: the shunt's target, the stand-in's resistor at 1.85 V, and about
  * 125 uA for the LDO's load and the blocks' bias (the loop below corrects)
  let tgt = $ua * 1e-6
  set tgt = "$&tgt"
  let ifd = $tgt + 1.85 / $rv + 125e-6
  set ifd = "$&ifd"
  set done = 0
  repeat 4
    if $done lt 1
      alterparam ifeed = $ifd
      reset
      op
      let ish = @m.xlim.xms.msky130_fd_pr__nfet_01v8[id]
      let er = abs(ish - $tgt) / $tgt
      let ifn = $ifd + $tgt - ish
      set ifd = "$&ifn"
      if er lt 0.02
        set done = 1
      end
    end
  end
  let vs = v(vrect)
  let vr = v(vref)
  let vr1 = v(xbg.vb) - v(xbg.x1.vc)
  let rg = v(xlim.rg)
  let ok = (vr gt 0.55) and (vr lt 0.65) and (rg lt 0.3) and (vr1 gt 0.02) and (er lt 0.05)
  set okv = "$&ok"
  echo "clamp_loop: storage $cs F, shunt $ua uA: drain $&ish A, vrect $&vs vref $&vr v(R1) $&vr1 RG $&rg state $&ok"
  * the state's fingerprint: the shunt's current, the reference branch's
  * current and the RDY buffer's input (low once ready)
  let fp1 = @m.xbg.x1.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
  let fp2 = @m.xbg.x1.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
  set fp0 = "$&ish"
  set fp1 = "$&fp1"
  set fp2 = "$&fp2"
  * each ac from a reset circuit, as the op above: from the previous
  * analysis's solution an ac could converge to another state
  reset
  alter VIS acmag = 1
  alter IIS acmag = 0
  ac dec 40 10 1g
  set pa = "$curplot"
  reset
  alter VIS acmag = 0
  alter IIS acmag = 1
  ac dec 40 10 1g
  * each ac finds its operating point again: it must be the one checked
  let gp0 = @m.xlim.xms.msky130_fd_pr__nfet_01v8[id]
  let gp1 = @m.xbg.x1.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
  let gp2 = @m.xbg.x1.xsu.xi4n.msky130_fd_pr__nfet_01v8[vgs]
  let same = (abs(gp0 - $fp0) lt 0.01 * abs($fp0)) and (abs(gp1 - $fp1) lt 0.01 * abs($fp1)) and (abs(gp2 - $fp2) lt 0.01)
  if same lt 0.5
    echo "clamp_loop: storage $cs F, shunt $ua uA: the ac analysis found another operating point"
    set okv = 0
  end
  let vy1 = {$pa}.v(sgin)
  let iv1 = {$pa}.i(vis)
  let vy2 = v(sgin)
  let iv2 = i(vis)
  let t = -1/(1-1/(2*(iv1*vy2 - vy1*iv2) + vy1 + iv2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  * every crossing of |T| = 1 (the return ratio at the shunt gate crosses
  * more than once: the Miller loop through CC and the outer loop through the
  * tap and VREF); the least margin of them, and the lowest crossing
  let n = length(tdb)
  let pm = 1000
  let ugf = 0
  let i = 1
  while i lt n
    if tdb[i-1] * tdb[i] le 0
      let fr = tdb[i-1] / (tdb[i-1] - tdb[i])
      let phx = tph[i-1] + fr * (tph[i] - tph[i-1])
      * margin to the nearest odd multiple of -180 deg
      let pmx = 180 + phx
      let pmx = pmx - 360 * floor((pmx + 180) / 360)
      let pmx = abs(pmx)
      if pmx lt pm
        let pm = pmx
      end
      if ugf eq 0
        let ugf = real(frequency[i])
      end
    end
    let i = i + 1
  end
  if $okv lt 0.5
    let pm = 0
    set allok = 0
  end
  echo "coarse_pm_{$ua}ua{$lab}_deg = $&pm"
  echo "coarse_ugf_{$ua}ua{$lab}_hz = $&ugf"
  if pm lt $pmc
    set pmc = "$&pm"
  end
end
if $cs gt 0
  echo "coarse_pm_min_cs_deg = $pmc"
else
  echo "coarse_pm_min_nocs_deg = $pmc"
end
if $pmc lt $pmmin
  set pmmin = "$pmc"
end
end
echo "state_ok = $allok"
* row lim_coarse_pm: least over 10 uA to 2 mA, with and without storage
echo "coarse_pm_min_deg = $pmmin"
.endc
.end

