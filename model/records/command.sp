* Reader command at a given feed
* params: isc and gfeed (the rectifier's Norton line at the feed's power,
* from the model's fit), rl, cs, tc. The macro (transistors or model) from
* zero, then the command bench's command at tc; the waveforms from 70 us
* before it go to command.txt for the reading.
.include benches/fixture.spice
.include benches/trim_code.spice

* macro with the carrier's own port idle
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

* tag storage, off the macro
CS VRECT 0 {cs}

* next stage
CL VOUT 0 100p
RLOAD VOUT 0 {rl}

* rectifier at the feed's power
* Both terms scale with the envelope, as in the command bench.
BF 0 VRECT I = {isc} * max(v(env), 0) * max(1 - v(VRECT) * {gfeed} / {isc}, 0)

* carrier envelope, as in the command bench
.param e=1.5u tari=25u pw=13.1u tdel=12.5u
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
.csparam tkeep_c={tc - e - 70u}

.save v(vout) v(vrect) v(xdut.rdy)
.control
tran 20n $&tend_c $&tkeep_c 20n uic
wrdata command.txt v(vout) v(vrect) v(xdut.rdy)
let tcu = tc_c * 1e6
let tendu = tend_c * 1e6
echo "command_from_us = $&tcu"
echo "command_to_us = $&tendu"
.endc
