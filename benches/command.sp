* Reader command with the tag's storage
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice

* macro with the carrier's own port idle
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

* tag storage, off the macro
CS VRECT 0 6.8n

* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k

* rectifier at +3 dBm
* Its Norton equivalent over VRECT 1.6-1.9 V: the extracted rectifier with
* its L-match, VRECT held at 1.6, 1.7, 1.8 and 1.9 V, mean current over
* cycles 101-150 (as model/benches/rect_iv.sp does), fitted by a line.
* tt 589.6 uA and 27.1 kOhm, ss_cold 543.9 uA and 31.8 kOhm, ff_hot
* 711.3 uA and 11.4 kOhm (within 0.8 uA of every point); the corner is told
* by its vdd. Both terms scale with the carrier's envelope ENV, so in a low
* pulse the rectifier neither gives nor takes current.
.param isc={vdd < 1.5 ? 543.9u : (vdd > 1.7 ? 711.3u : 589.6u)}
.param rout={vdd < 1.5 ? 31.8k : (vdd > 1.7 ? 11.4k : 27.1k)}
BF 0 VRECT I = {isc} * max(v(env), 0) * max(1 - v(VRECT) / ({isc} * {rout}), 0)

* carrier envelope
* On at t = 0 with a 1.5 us edge; the command starts at tc, once the macro
* has powered up and the limiter's hand-over has ended. Each low pulse falls
* and rises in 1.5 us outside its low time: a delimiter of 12.5 us, then
* four data-0 symbols at Tari 25 us, each with a 13.1 us low pulse
* (0.525 Tari, the longest PIE allows). The carrier then stays on.
.param tc=400u e=1.5u tari=25u pw=13.1u tdel=12.5u
.param l1={tc + tdel + tari - pw} l2={l1 + tari} l3={l2 + tari} l4={l3 + tari}
VENV ENV 0 PWL(0 0 {e} 1
+ {tc - e} 1 {tc} 0 {tc + tdel} 0 {tc + tdel + e} 1
+ {l1 - e} 1 {l1} 0 {l1 + pw} 0 {l1 + pw + e} 1
+ {l2 - e} 1 {l2} 0 {l2 + pw} 0 {l2 + pw + e} 1
+ {l3 - e} 1 {l3} 0 {l3 + pw} 0 {l3 + pw + e} 1
+ {l4 - e} 1 {l4} 0 {l4 + pw} 0 {l4 + pw + e} 1)
.param tend={l4 + pw + e + 40u}
.csparam tc_c={tc - e}
.csparam tend_c={tend}

.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref) v(xdut.xlim.x1.rg) v(env)
.control
tran 20n $&tend_c 0 20n uic

* state at the command's start: reference on its branch, RDY high, the
* hand-over over, VOUT settled in its band
let tsa = tc_c - 5u
meas tran vref_c avg v(xdut.vref) from=$&tsa to=$&tc_c
meas tran vrect_c avg v(vrect) from=$&tsa to=$&tc_c
meas tran rdy_c min v(xdut.rdy) from=$&tsa to=$&tc_c
meas tran rg_c min v(xdut.xlim.x1.rg) from=$&tsa to=$&tc_c
meas tran vout_c avg v(vout) from=$&tsa to=$&tc_c
let tsb = tsa + 1u
let tsc = tc_c - 1u
meas tran vout_s0 avg v(vout) from=$&tsa to=$&tsb
meas tran vout_s1 avg v(vout) from=$&tsc to=$&tc_c
echo "vref_start_v = $&vref_c"
echo "vrect_start_v = $&vrect_c"
echo "rg_start_v = $&rg_c"
echo "vout_start_v = $&vout_c"
let slope = (vout_s1 - vout_s0) / 4
echo "vout_start_slope_mv_per_us = $&slope"
let started = (vref_c gt 0.55) and (vref_c lt 0.65) and (rdy_c gt 0.9 * vrect_c) and (rg_c gt vrect_c - 0.05) and (abs(vout_c - 1.2) lt 0.024) and (abs(slope) lt 0.1m)
echo "started_at_command = $&started"

* worst values over the command and 40 us after it; sentinels show a
* measure that did not run
let voutmax = -1
let voutmin = 99
let vrectmax = -1
let vrectmin = 99
meas tran voutmax max v(vout) from=$&tc_c to=$&tend_c
meas tran voutmin min v(vout) from=$&tc_c to=$&tend_c
meas tran vrectmax max v(vrect) from=$&tc_c to=$&tend_c
meas tran vrectmin min v(vrect) from=$&tc_c to=$&tend_c
let rdyrel = v(xdut.rdy) - 0.9 * v(vrect)
let rdymin = -99
meas tran rdymin min rdyrel from=$&tc_c to=$&tend_c
meas tran rdylow min v(xdut.rdy) from=$&tc_c to=$&tend_c
let ran = (voutmax gt 0) and (voutmin lt 99) and (vrectmax gt 0) and (vrectmin lt 99) and (rdymin gt -99)
echo "measures_ran = $&ran"
echo "vout_max_v = $&voutmax"
echo "vout_min_v = $&voutmin"
echo "vrect_min_v = $&vrectmin"
echo "rdy_min_v = $&rdylow"
let err = 100
let rdyhigh = 0
let vpk = 99
if (started gt 0.5) and (ran gt 0.5)
  let err = 100 * abs(voutmax - 1.2) / 1.2
  let errlow = 100 * abs(voutmin - 1.2) / 1.2
  if errlow gt err
    let err = errlow
  end
  let rdyhigh = rdymin gt 0
  let vpk = vrectmax
else
  echo "command: the macro is not in its started state at the command, or a measure failed; no figure"
end
* rows command_vout, command_rdy, command_vrect
echo "vout_err_pct = $&err"
echo "rdy_high = $&rdyhigh"
echo "vrect_max_v = $&vpk"
.endc
.end
