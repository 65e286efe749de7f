* Trim segment at DC
.param b4=1 b3=0 b2=0 b1=0 b0=0 vo=1.2
VS vs 0 pwl(0 0 1u {vdd})
RS vs vrect 10
VP4 p4 0 {vo*b4}
VP3 p3 0 {vo*b3}
VP2 p2 0 {vo*b2}
VP1 p1 0 {vo*b1}
VP0 p0 0 {vo*b0}
RP4 p4 t4 10k
RP3 p3 t3 10k
RP2 p2 t2 10k
RP1 p1 t1 10k
RP0 p0 t0 10k
XPL il il vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM im im vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
CL vref 0 0.2p
XB vrect vref il im rdy t4 t3 t2 t1 t0 0 bandgap
* replica of the resistor unit (res_high_po 0.69 x 60 um) to read Ru at this corner
VU u 0 1
XRU u 0 0 sky130_fd_pr__res_high_po_0p69 l=60 mult=1 m=1
.save v(vref) v(xb.x1.t6) v(xb.x1.t5) v(xb.x1.t4) v(xb.x1.t3) v(xb.x1.t2) v(xb.x1.t1) i(vu)
.control
* one run: settle 20 us from the ramp, average VREF and trim nodes over 18-20 us
* codes: 0, 16, 31, single bits 1 2 4 8, and code 31 with VOUT at 0
let codes = vector(8)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let codes[3] = 1
let codes[4] = 2
let codes[5] = 4
let codes[6] = 8
let codes[7] = 31
let vr = vector(8)
let nodemax = vector(8)
let ronmax = 0
let ru = 0
let k = 0
while k < 8
  let c = codes[k]
  let bb4 = floor(c/16)
  let bb3 = floor(c/8) - 2*floor(c/16)
  let bb2 = floor(c/4) - 2*floor(c/8)
  let bb1 = floor(c/2) - 2*floor(c/4)
  let bb0 = c - 2*floor(c/2)
  alterparam b4 = $&bb4
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  if k = 7
    alterparam vo = 0
  else
    alterparam vo = 1.2
  end
  reset
  tran 50n 20u
  meas tran vrefm avg v(vref) from=18u to=20u
  meas tran t5m avg v(xb.x1.t5) from=18u to=20u
  let vr[k] = vrefm
  let nodemax[k] = t5m
  if k = 0
    * all gates on: each gate's on-resistance from the voltage across it and
    * the current through it (R3 current less its segment's share)
    meas tran v6 avg v(xb.x1.t6) from=18u to=20u
    meas tran v4 avg v(xb.x1.t4) from=18u to=20u
    meas tran v3 avg v(xb.x1.t3) from=18u to=20u
    meas tran v2 avg v(xb.x1.t2) from=18u to=20u
    meas tran v1 avg v(xb.x1.t1) from=18u to=20u
    meas tran iu avg i(vu) from=18u to=20u
    let ru = -1/iu
    let ir3 = (vrefm - v6)/(18*ru)
    let dv4 = t5m - v4
    let dv3 = v4 - v3
    let dv2 = v3 - v2
    let dv1 = v2 - v1
    let dv0 = v1
    let rr = vector(5)
    let rr[4] = dv4/(ir3 - dv4/(2*ru))
    let rr[3] = dv3/(ir3 - dv3/ru)
    let rr[2] = dv2/(ir3 - dv2/(ru/2))
    let rr[1] = dv1/(ir3 - dv1/(ru/4))
    let rr[0] = dv0/(ir3 - dv0/(ru/8))
    let ronmax = vecmax(rr)
    echo "ron_ohm = $&ronmax"
  end
  let k = k + 1
end
let v0 = vr[0]
let v16 = vr[1]
let v31 = vr[2]
* check that the core started in its wanted state
let vref16_v = v16
echo "vref16_v = $&vref16_v"
* row trim_reach_down: VOUT at mid code less VOUT at code 0, % of mid code
let reach_down_pct = (v16 - v0)/v16*100
echo "reach_down_pct = $&reach_down_pct"
* row trim_reach_up: VOUT at code 31 less VOUT at mid code, % of mid code
let reach_up_pct = (v31 - v16)/v16*100
echo "reach_up_pct = $&reach_up_pct"
* row trim_node: highest trim-segment node over all codes (its top, T5)
let node_max_v = vecmax(nodemax)
echo "node_max_v = $&node_max_v"
* row trim_ron: largest gate on-resistance, % of the smallest step (Ru/8)
let ron_ratio_pct = ronmax/(ru/8)*100
echo "ron_ratio_pct = $&ron_ratio_pct"
* per-step size of each single bit, % of mid code
let st = vector(5)
let st[0] = (vr[3] - v0)/1/v16*100
let st[1] = (vr[4] - v0)/2/v16*100
let st[2] = (vr[5] - v0)/4/v16*100
let st[3] = (vr[6] - v0)/8/v16*100
let st[4] = (v16 - v0)/16/v16*100
let step_min_pct = vecmin(st)
let step_max_pct = vecmax(st)
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
* R2: all pins tied to a VOUT held at 0 (code 31 pattern) against code 0, mV
let vref_vout0_mv = (vr[7] - v0)*1000
echo "vref_vout0_mv = $&vref_vout0_mv"
.endc
.end
