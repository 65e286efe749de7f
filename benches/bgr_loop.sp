* bgr_loop -- loop gain of the bandgap op-amp loop (row bgr_pm), Tian probe
* The probe breaks the loop between the op-amp output (OAOUT, driver side)
* and the PMOS mirror gate bus it drives (OAIN). The core's two feedback
* paths (negative through node B, positive through node A) both close
* through OAIN, so the probe sees the net loop. T is positive for negative
* feedback; phase margin = 180 deg + phase of T at |T| = 1.
* Fixture: VRECT from a 10 Ohm source at the corner's {vdd}; bias outputs
* into the next stages' diode-connected pfets; code 16 through 10 kOhm pins.
VS vs 0 {vdd}
RS vs vrect 10
VO vo 0 1.2
RP4 t4 vo 10k
RP3 t3 0 10k
RP2 t2 0 10k
RP1 t1 0 10k
RP0 t0 0 10k
* next stages: LDO and limiter bias inputs (diode-connected pfets), and the
* VREF input gates of the LDO and limiter pairs (~0.2 pF)
XPL il il vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM im im vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
CL vref 0 0.2p
XB vrect vref il im rdy t4 t3 t2 t1 t0 0 oaout oain vb vb bandgap_core
* Tian probe: x = oaout (driver), y = oain (load)
VI oain oaout DC 0 AC 1
II 0 oain DC 0 AC 0
* operating point hint near the wanted state (the off line is a solution too)
.nodeset v(xb.va)=0.62 v(vb)=0.62 v(xb.vc)=0.57 v(oain)=0.85 v(vref)=0.6
.control
op
* the core must sit in its wanted state (VREF near 0.6 V, V(R1) = dVBE)
let vref_op = v(vref)
let vr1_op = v(vb) - v(xb.vc)
echo "vref_op = $&vref_op"
echo "vr1_op_v = $&vr1_op"
* the op-amp's systematic input offset as the loop leaves it: VB - VA at the
* operating point, no mismatch (design review R4 budgets its drift over the
* corners at 0.3 mV)
let vos_mv = (v(vb) - v(xb.va)) * 1000
echo "opamp_offset_mv = $&vos_mv"
ac dec 40 10 1g
alter VI acmag = 0
alter II acmag = 1
ac dec 40 10 1g
let vy1 = ac1.v(oain)
let iv1 = ac1.i(vi)
let vy2 = v(oain)
let iv2 = i(vi)
let t = -1/(1-1/(2*(iv1*vy2 - vy1*iv2) + vy1 + iv2))
let tmag = db(t)
let tph = 180/pi*cph(t)
let t0_db = tmag[0]
echo "t0_db = $&t0_db"
* row bgr_pm: bandgap op-amp loop phase margin
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
.endc
.end
