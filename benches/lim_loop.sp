Limiter fine loop gain
* Rows: lim_pm (locked; least margin over shunt currents 10 uA, 100 uA,
* 1 mA at the clamp: pm_min_deg), lim_step_damping (the project's own; least
* damping ratio of a feed step's ring over 10 uA-2 mA: step_zeta_min) and
* lim_shunt_reach (the project's own: shunt_ma). Both loop figures are the
* worse of two runs: no storage on VRECT (pm_min_nocs_deg,
* step_zeta_min_nocs) and the tag's largest storage, 8.2 nF, which moves
* VRECT's pole down by up to 280 times (pm_min_cs_deg, step_zeta_min_cs).
* Fixture: the limiter loop fixture (the bandgap started on the same VRECT,
* the LDO, the rectifier's stand-in with its output resistance and storage).
* One copy of limiter_core, probed twice at the same operating point (Tian:
* a voltage, then a current injection) at the shunt-gate break: x = SGOUT
* (driver), y = SGIN (the shunt's gate); the tap break is closed (0 V).
* Why not at the divider tap: with the bandgap on VRECT, VREF follows VRECT
* too, and the path VRECT -> bandgap -> VREF -> OTA -> shunt does not pass
* the tap. Broken at the tap, that path alone is a positive-feedback loop
* with a gain above 1 at DC (the OTA's gain times the bandgap's line
* sensitivity), so the tap's T has a right-half-plane pole and its Bode
* margin means nothing (it read T's phase starting at 180 deg). Every path
* from VRECT back to VRECT through the limiter passes the shunt's gate, so
* its return ratio is the one to judge; it includes the Miller loop through
* CC, so |T| = 1 is crossed more than once and each crossing is judged (the
* least margin of them is printed). T is positive for negative feedback;
* margin = 180 deg + phase of T at |T| = 1.
* Each point sets the stand-in's current so that the shunt takes the wanted
* current (up to four operating points, each correcting the feed by the
* shunt's shortfall, until within 2 %), then checks the state: VREF within
* 0.55-0.65 V, RDY high, the dVBE resistor R1 above 20 mV (bandgap started),
* the tap within 10 mV of VREF (the fine loop holds VRECT, not the coarse
* clamp), the hand-over over (its node RG within 50 mV of VRECT), the
* shunt within 5 % of its target, and each ac analysis finding
* the same operating point again (the shunt's current, the reference
* branch's current, the RDY buffer's input). A point that is not in that
* state prints a margin of 0.
* The step: from the same started state (VRECT and VREF within 1 mV of the
* checked ones at its start), the stand-in's current steps up by 10 % of
* the shunt's current (at 2 us, 10 ns edges) and VRECT is followed for
* 40 us (300 us with 8.2 nF). Its extrema are found with a hysteresis of
* 2 % of the first excursion. Each swing between neighbouring extrema is
* compared with the one before, and the largest ratio r gives the damping
* ratio of the lightest ring, zeta = -ln r / sqrt(pi^2 + ln^2 r) (a
* second-order ring's swings fall by r every half period); with only two
* extrema, r is the second's distance from the final level over the
* first's. No ring prints zeta = 1, a growing one a negative zeta. A
* margin of 45 deg is a damping ratio of 0.42 (r = 0.23). The step sees
* what the margin at |T| = 1 can miss: a lightly damped pair of closed-loop
* poles near a pair of zeros of T where |T| stays above 1, as when VREF's
* response to VRECT cancels the tap's near the bandgap's own crossover.
* The shunt's reach: VRECT held at 1.85 V by a stiff source, the tap seen by
* the OTA pulled 0.1 V above its own (VIF at 0.1 V), so the OTA drives the
* shunt gate as high as it can through the RDY switch; the shunt's drain
* current, in mA (0 if the bandgap is not started).
.include benches/lim_fixture.spice
XLIM vrect vref ibm rdy 0 fbout fbin sgout sgin limiter_core
.save v(vrect) v(vref) v(rdy) v(fbout) v(fbin) v(sgin) v(xbg.vb) v(xbg.x1.vc) v(xlim.rg) i(vif) i(vis)
.control
* Take the operating point from a 400 us power-up when Newton's own steps
* fail: gmin and source stepping pass through the coarse clamp's state, and
* ngspice's fallback transient of 10 us leaves the limiter's hand-over node
* RG near VSS (design notes, loop fixtures).
optran 1 1 1 50n 400u 0
let rv = @rpr[resistance]
set rv = "$&rv"
echo "lim_loop: rectifier stand-in $rv Ohm"
set pmmin = 1000
set zmin = 1000
set allok = 1
* no storage on VRECT, then the tag's largest, 8.2 nF (CS of the fixture);
* with it the step is followed for 300 us, since its ring is slower
foreach cs 0 8.2e-9
alterparam cs = $cs
set lab = ""
set tstep = 20n
set tlen = 42u
if $cs gt 0
  set lab = "_cs"
  set tstep = 100n
  set tlen = 302u
end
set pmc = 1000
set zc = 1000
foreach ua 10 100 1000 1500 2000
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
  let rd = v(rdy)
  let vr1 = v(xbg.vb) - v(xbg.x1.vc)
  let dtap = abs(v(fbout) - v(vref))
  let rg = v(xlim.rg)
  let ok = (vr gt 0.55) and (vr lt 0.65) and (rd gt 0.9 * vs) and (vr1 gt 0.02) and (dtap lt 0.01) and (er lt 0.05) and (rg gt vs - 0.05)
  set okv = "$&ok"
  set vsv = "$&vs"
  set vrv = "$&vr"
  echo "lim_loop: storage $cs F, shunt $ua uA: drain $&ish A, vrect $&vs vref $&vr rdy $&rd RG $&rg v(R1) $&vr1 |tap-vref| $&dtap state $&ok"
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
    echo "lim_loop: storage $cs F, shunt $ua uA: the ac analysis found another operating point"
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
  echo "pm_{$ua}ua{$lab}_deg = $&pm"
  echo "ugf_{$ua}ua{$lab}_hz = $&ugf"
  if $ua lt 1001
    if pm lt $pmc
      set pmc = "$&pm"
    end
  end

  * step of the stand-in's current, from the checked state
  let ist = 0.1 * $tgt
  alterparam istep = $&ist
  reset
  tran $tstep $tlen 0 $tstep
  let v0 = v(vrect)[0]
  let r0 = v(vref)[0]
  let st = (abs(v0 - $vsv) lt 1m) and (abs(r0 - $vrv) lt 1m)
  set v0s = "$&v0"
  if st lt 0.5
    echo "lim_loop: storage $cs F, shunt $ua uA: the step did not start from the checked state"
    set okv = 0
  end
  linearize v(vrect)
  let vv = v(vrect)
  let tv = time
  let v0 = $v0s
  let n = length(vv)
  * the first excursion sets the hysteresis
  let k0 = 0
  while tv[k0] lt 2u
    let k0 = k0 + 1
  end
  let ex = vecmax(abs(vv[k0,n-1] - v0))
  let h = 0.02 * ex
  let vf = mean(vv[n-201,n-1])
  * extrema with hysteresis; the ratio of neighbouring swings between them
  * (rsw, free of the final level), or with two extrema only, the second's
  * distance from the final level over the first's (rdv)
  let up = 1
  let cur = vv[k0]
  let tc = tv[k0]
  let last = 0
  let sw = 0
  let tlast = 0
  let nx = 0
  let rsw = 0
  let rdv = 0
  let tsw = 0
  let tdv = 0
  let k = k0
  while k lt n
    let turn = 0
    if up gt 0
      if vv[k] gt cur
        let cur = vv[k]
        let tc = tv[k]
      else
        if cur - vv[k] gt h
          let turn = 1
        end
      end
    else
      if vv[k] lt cur
        let cur = vv[k]
        let tc = tv[k]
      else
        if vv[k] - cur gt h
          let turn = 1
        end
      end
    end
    if turn gt 0
      if nx eq 1
        let rdv = abs(cur - vf) / abs(last - vf)
        let tdv = 2 * (tc - tlast)
      end
      if nx gt 0
        let swn = abs(cur - last)
        if nx gt 1
          if swn / sw gt rsw
            let rsw = swn / sw
            let tsw = 2 * (tc - tlast)
          end
        end
        let sw = swn
      end
      let last = cur
      let tlast = tc
      let nx = nx + 1
      let up = -up
      let cur = vv[k]
      let tc = tv[k]
    end
    let k = k + 1
  end
  let rmax = rsw
  let tring = tsw
  if nx lt 3
    let rmax = rdv
    let tring = tdv
  end
  let zeta = 1
  let fring = 0
  if rmax gt 0
    let lr = ln(rmax)
    let zeta = -lr / sqrt(pi^2 + lr^2)
    let fring = 1 / tring
  end
  if ex eq 0
    let zeta = 0
  end
  if $okv lt 0.5
    let zeta = 0
    set allok = 0
  end
  echo "lim_loop: storage $cs F, shunt $ua uA: step first excursion $&ex V, $&nx extrema"
  echo "step_ratio_{$ua}ua{$lab} = $&rmax"
  echo "ring_{$ua}ua{$lab}_hz = $&fring"
  echo "zeta_{$ua}ua{$lab} = $&zeta"
  if zeta lt $zc
    set zc = "$&zeta"
  end
  alterparam istep = 0
end
if $cs gt 0
  echo "pm_min_cs_deg = $pmc"
  echo "step_zeta_min_cs = $zc"
else
  echo "pm_min_nocs_deg = $pmc"
  echo "step_zeta_min_nocs = $zc"
end
if $pmc lt $pmmin
  set pmmin = "$pmc"
end
if $zc lt $zmin
  set zmin = "$zc"
end
end
alterparam cs = 0
echo "state_ok = $allok"
* row lim_pm: least over 10 uA, 100 uA and 1 mA, with and without storage
echo "pm_min_deg = $pmmin"
* row lim_step_damping: least over 10 uA to 2 mA, with and without storage
echo "step_zeta_min = $zmin"

* ---- the shunt's reach at VRECT = 1.85 V, gate driven fully on by the loop
destroy all
alterparam stiff = 1
alterparam ifeed = 0
reset
alter VIF dc = 0.1
op
let ish = @m.xlim.xms.msky130_fd_pr__nfet_01v8[id]
let vs = v(vrect)
let vr = v(vref)
let rd = v(rdy)
let vg = v(sgin)
let vr1 = v(xbg.vb) - v(xbg.x1.vc)
let ok = (vr gt 0.55) and (vr lt 0.65) and (rd gt 0.9 * vs) and (vr1 gt 0.02)
echo "lim_loop: reach: vrect $&vs vref $&vr rdy $&rd v(R1) $&vr1 state $&ok"
echo "shunt_gate_v = $&vg"
let shunt_ma = ish * 1000
if ok lt 0.5
  let shunt_ma = 0
end
echo "shunt_ma = $&shunt_ma"
.endc
.end
