* Supply rejection of the macro
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice

* macro with the rectifier idle
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}

* supply: the corner's VRECT, 1 V of AC, 1 Ohm
VSUP VS 0 dc {vdd} ac 1
RSUP VS VRECT 1

* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k

* started state
* Hints for the DC solution: the core at its started levels, the start-up
* released (comparator output D low, ready delay CD charged) and the
* limiter's hand-over node RG at VRECT. They fix nothing; the solution is
* checked below.
.nodeset v(xdut.xbg.x1.va)=0.7 v(xdut.xbg.vb)=0.7 v(xdut.xbg.x1.vc)=0.65
+ v(xdut.xbg.pg)={vdd-0.9} v(xdut.vref)=0.6 v(vout)=1.2
+ v(xdut.xbg.x1.xsu.d)=0.24 v(xdut.xbg.x1.xsu.cd)={0.9*vdd} v(xdut.xlim.x1.rg)={vdd}
+ v(xdut.xlim.x1.rdyb)=0

.control
* Take the operating point from a 400 us power-up when Newton's own steps
* fail: gmin and source stepping pass through the coarse clamp's state, and
* ngspice's fallback transient of 10 us leaves the limiter's hand-over node
* RG near VSS (design notes, loop fixtures).
optran 1 1 1 50n 400u 0
op
let vref_op_v = v(xdut.vref)
let rdy_op_v = v(xdut.rdy)
let vrect_op_v = v(vrect)
let vr1_op_v = v(xdut.xbg.vb) - v(xdut.xbg.x1.vc)
let vout_op_v = v(vout)
let rg_op_v = v(xdut.xlim.x1.rg)
echo "vref_op_v = $&vref_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "vr1_op_v = $&vr1_op_v"
echo "vout_op_v = $&vout_op_v"
* The started state: VREF near 0.6 V, the PNP branch conducting, RDY high,
* the limiter's hand-over over. Any other solution measures something else,
* so no figure is printed.
let started = (vref_op_v gt 0.55) and (vref_op_v lt 0.65) and (vr1_op_v gt 0.02) and (rdy_op_v gt 0.9*vrect_op_v) and (rg_op_v gt vrect_op_v - 0.05)
echo "started_op = $&started"
if started gt 0.5
  ac dec 40 100 1meg
  let rej = -db(v(vout)/v(vrect))
  let rejref = -db(v(xdut.vref)/v(vrect))
  meas ac psrr_1k find rej at=1k
  meas ac psrr_10k find rej at=10k
  meas ac psrr_100k find rej at=100k
  meas ac psrr_worst min rej from=10k to=1meg
  meas ac vref_10k find rejref at=10k
* row psrr_stretch
  echo "psrr_10k_db = $&psrr_10k"
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
  echo "psrr_worst_db = $&psrr_worst"
  echo "vref_psrr_10k_db = $&vref_10k"
else
  echo "psrr: the operating point is not the started state; no figure"
end
.endc
.end
