Limiter loop gain: Tian probe at the divider tap, shunt at 10 uA, 100 uA, 1 mA
* Serves the row "limiter loop phase margin, least over shunt currents from
* 10 uA to 1 mA at the clamp" (lim_pm). Two copies of limiter_core share one
* operating point: copy V is driven by the probe's voltage source, copy I by its
* current source; T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian), Tv = -v(fbout)/v(fbin),
* Ti = (1-iw)/iw. Fixture per copy: VRECT carries 30 pF of storage and is fed by
* a current source (the rectifier's stand-in) in parallel with 10 kOhm, set so
* that the shunt takes ishunt at the clamp (feed = ishunt + 1.85 V/10 kOhm +
* 2 uA for the divider and bias); RDY high (VRECT-level, through 10 kOhm);
* VREF 0.600 V through 600 kOhm; IB sunk at 0.5 uA.
.param ishunt = 10u
VREFS vrefs 0 0.6

* copy V: voltage injection
IFV 0 vrv {ishunt + 187u}
RPV vrv 0 10k
CSV vrv 0 30p
RRDYV vrv rdyv 10k
RREFV vrefs vrefv 600k
IBV ibv 0 0.5u
XV vrv vrefv ibv rdyv 0 fboutv fbinv sgv sgv limiter_core
VPRV fbinv fboutv dc 0 ac 1

* copy I: current injection
IFI 0 vri {ishunt + 187u}
RPI vri 0 10k
CSI vri 0 30p
RRDYI vri rdyi 10k
RREFI vrefs vrefi 600k
IBI ibi 0 0.5u
XI vri vrefi ibi rdyi 0 fbouti fbini sgi sgi limiter_core
VPRI fbini fbouti dc 0 ac 0
IPRI 0 fbouti dc 0 ac 1

.save v(fboutv) v(fbinv) i(vpri) v(vrv)
.control
set loads = ( 10u 100u 1m )
let pms = vector(3)
let k = 0
foreach il $loads
  alterparam ishunt = $il
  reset
  op
  let vr = v(vrv)
  echo "lim_loop: shunt $il vrect $&vr"
  ac dec 40 10 1g
  let tv = -v(fboutv)/v(fbinv)
  let iw = -i(vpri)
  let ti = (1-iw)/iw
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=1
  meas ac phu find tph at=ugf
  let pms[k] = 180 + phu
  let k = k + 1
end
let pm_10ua = pms[0]
let pm_100ua = pms[1]
let pm_1ma = pms[2]
let pm_min = vecmin(pms)
* each shunt current's margin, and the least (row lim_pm)
echo "pm_10ua_deg = $&pm_10ua"
echo "pm_100ua_deg = $&pm_100ua"
echo "pm_1ma_deg = $&pm_1ma"
echo "pm_min_deg = $&pm_min"
.endc
.end
