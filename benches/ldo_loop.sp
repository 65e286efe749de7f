LDO loop gain: Tian probe at the divider tap, 100 pF, loads 0 to 300 uA
* Serves the specification row "LDO phase margin of at least 45 degrees from
* zero to 300 uA" (ldo_pm). Two copies of ldo_core share one operating point:
* copy V is driven by the probe's voltage source, copy I by its current source;
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian), Tv = -v(fbout)/v(fbin), Ti = (1-iw)/iw.
* Fixture: VRECT at the corner's supply through 1 Ohm, one source a copy (the
* injections are 1 V and 1 A: a shared supply impedance would couple the copies);
* VREF 0.600 V through
* 600 kOhm (the bandgap's output resistance, VREF = I R3 with R3 ~600 kOhm);
* IB sunk at 1.0 uA as the bandgap's NMOS source would; 100 pF plus the load.
.param iload = 0
VREFS vrefs 0 0.6

* copy V: voltage injection
VSUPV vsupv 0 {vdd}
RSUPV vsupv vrectv 1
RREFV vrefs vrefv 600k
IBV ibv 0 1u
XV vrectv vrefv voutv ibv 0 fboutv fbinv ldo_core
VPRV fbinv fboutv dc 0 ac 1
CLV voutv 0 100p
ILV voutv 0 {iload}

* copy I: current injection
VSUPI vsupi 0 {vdd}
RSUPI vsupi vrecti 1
RREFI vrefs vrefi 600k
IBI ibi 0 1u
XI vrecti vrefi vouti ibi 0 fbouti fbini ldo_core
VPRI fbini fbouti dc 0 ac 0
IPRI 0 fbouti dc 0 ac 1
CLI vouti 0 100p
ILI vouti 0 {iload}

.options savecurrents=0
.save v(fboutv) v(fbinv) i(vpri) v(voutv)
.control
set loads = ( 0 10u 100u 300u )
set names = ( 0ua 10ua 100ua 300ua )
let pms = vector(4)
let ugfs = vector(4)
let k = 0
foreach il $loads
  alterparam iload = $il
  reset
  op
  let vo = v(voutv)
  echo "ldo_loop: load $il vout $&vo"
  ac dec 40 10 100meg
  let tv = -v(fboutv)/v(fbinv)
  let iw = -i(vpri)
  let ti = (1-iw)/iw
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=1
  meas ac phu find tph at=ugf
  let pms[k] = 180 + phu
  let ugfs[k] = ugf
  let k = k + 1
end
let pm_0ua = pms[0]
let pm_10ua = pms[1]
let pm_100ua = pms[2]
let pm_300ua = pms[3]
let pm_min = vecmin(pms)
let ugf_min = vecmin(ugfs)
let ugf_max = vecmax(ugfs)
* each load's margin, and the least (row ldo_pm)
echo "pm_0ua_deg = $&pm_0ua"
echo "pm_10ua_deg = $&pm_10ua"
echo "pm_100ua_deg = $&pm_100ua"
echo "pm_300ua_deg = $&pm_300ua"
echo "pm_min_deg = $&pm_min"
echo "ugf_min_hz = $&ugf_min"
echo "ugf_max_hz = $&ugf_max"
.endc
.end
