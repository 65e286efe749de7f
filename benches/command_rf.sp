* Reader command on the carrier
* The whole chain on the carrier (L-match, +3 dBm) with the tag's 6.8 nF on
* VRECT and the reader command of the command bench: a 12.5 us delimiter,
* then four data-0 symbols at Tari 25 us with 13.1 us low pulses, each edge
* 1.5 us, at 90 % modulation depth (the carrier's amplitude falls to 10 %,
* its power to 1 %). It checks the command bench's current-source stand-in
* against the rectifier itself, so it prints the same figures.
.include cells/nanoharvest.spice
.include benches/lmatch.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param f0=915e6 arf=0.894 depth=0.9

* carrier envelope
* The preset is the settled state; the command starts at tc.
.param tc=10u e=1.5u tari=25u pw=13.1u tdel=12.5u lo={1 - depth}
.param l1={tc + tdel + tari - pw} l2={l1 + tari} l3={l2 + tari} l4={l3 + tari}
VENV ENV 0 PWL(0 1
+ {tc - e} 1 {tc} {lo} {tc + tdel} {lo} {tc + tdel + e} 1
+ {l1 - e} 1 {l1} {lo} {l1 + pw} {lo} {l1 + pw + e} 1
+ {l2 - e} 1 {l2} {lo} {l2 + pw} {lo} {l2 + pw + e} 1
+ {l3 - e} 1 {l3} {lo} {l3 + pw} {lo} {l3 + pw + e} 1
+ {l4 - e} 1 {l4} {lo} {l4 + pw} {lo} {l4 + pw + e} 1)
.param tend={l4 + pw + e + 40u}
.csparam tc_c={tc - e}
.csparam tend_c={tend}

* differential 50 Ohm source, amplitude-modulated by ENV
BP SP0 0 V = {arf/2} * v(env) * sin(2 * pi * {f0} * time)
BN SN0 0 V = {-arf/2} * v(env) * sin(2 * pi * {f0} * time)
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch

* macro and the tag's storage
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
CS VRECT 0 6.8n

* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

* presets from the settled DC solution, as in the chain bench
.param ipre={vdd < 1.5 ? 488u : (vdd > 1.7 ? 551u : 523u)}
.param fs1=0.346 fs2=0.684 pvr=1.85
.csparam pvr_c={pvr}
IPRE 0 VRECT PWL(0 {ipre} 1n 0)
.param frg=1
.ic v(xdut.xrect.s1)={fs1*pvr} v(xdut.xrect.s2)={fs2*pvr}
.ic v(xdut.xbg.x1.xsu.d)=0.24 v(xdut.xbg.x1.xsu.cd)={0.9*pvr} v(xdut.xlim.x1.rg)={frg*pvr}
.nodeset v(xdut.xbg.x1.va)=0.7 v(xdut.xbg.vb)=0.7 v(xdut.xbg.x1.vc)=0.65 v(xdut.xbg.pg)={pvr-0.9}
+ v(xdut.vref)=0.6 v(vout)=1.2 v(xdut.xlim.x1.rdyb)=0

* no operating point beyond the preset's, so KLU serves
.options klu
.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref) v(env)
.control
* the preset: RG's fraction as in the chain bench, until the solution
* regulates (RDY high, VREF 0.55-0.65 V, VRECT within 30 mV of the clamp)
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
echo "preset_found = $pfound"

* 16 steps a cycle, as the carrier onset
let tstep = 1/915e6/16
tran $&tstep $&tend_c 0 $&tstep

* state before the command
let tsa = tc_c - 5u
meas tran vref_c avg v(xdut.vref) from=$&tsa to=$&tc_c
meas tran vrect_c avg v(vrect) from=$&tsa to=$&tc_c
meas tran rdy_c min v(xdut.rdy) from=$&tsa to=$&tc_c
meas tran vout_c avg v(vout) from=$&tsa to=$&tc_c
echo "vrect_start_v = $&vrect_c"
echo "vout_start_v = $&vout_c"
let started = ($pfound gt 0.5) and (vref_c gt 0.55) and (vref_c lt 0.65) and (rdy_c gt 0.9 * vrect_c) and (abs(vout_c - 1.2) lt 0.024)
echo "started_at_command = $&started"

* worst values over the command and 40 us after it
meas tran voutmax max v(vout) from=$&tc_c to=$&tend_c
meas tran voutmin min v(vout) from=$&tc_c to=$&tend_c
meas tran vrectmax max v(vrect) from=$&tc_c to=$&tend_c
meas tran vrectmin min v(vrect) from=$&tc_c to=$&tend_c
let rdyrel = v(xdut.rdy) - 0.9 * v(vrect)
meas tran rdymin min rdyrel from=$&tc_c to=$&tend_c
meas tran rdylow min v(xdut.rdy) from=$&tc_c to=$&tend_c
echo "vout_max_v = $&voutmax"
echo "vout_min_v = $&voutmin"
echo "vrect_min_v = $&vrectmin"
echo "rdy_min_v = $&rdylow"
let err = 100
let rdyhigh = 0
let vpk = 99
if started gt 0.5
  let err = 100 * abs(voutmax - 1.2) / 1.2
  let errlow = 100 * abs(voutmin - 1.2) / 1.2
  if errlow gt err
    let err = errlow
  end
  let rdyhigh = rdymin gt 0
  let vpk = vrectmax
else
  echo "command_rf: not in the regulating state before the command; no figure"
end
echo "vout_err_pct = $&err"
echo "rdy_high = $&rdyhigh"
echo "vrect_max_v = $&vpk"
.endc
.end
