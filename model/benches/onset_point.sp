* Onset from zero, the rectifier's output as a current source
* param isrc; the macro is the transistors or the model, by the top level
* included with it. Turn-on: VOUT first within 2 % of 1.20 V.
.include benches/fixture.spice
.include benches/trim_code.spice
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
ISRC 0 VRECT PWL(0 0 10n {isrc})
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref)
.control
tran 20n 200u 0 20n uic
let errv = abs(v(vout) - 1.2) / 1.2
meas tran ton when errv=0.02 cross=1
meas tran trdy when v(xdut.rdy)=0.8 rise=1
meas tran vpre avg v(vrect) from=$&ton to=$&trdy
let tonu = ton * 1e6
let trdyu = trdy * 1e6
echo "turn_on_us = $&tonu"
echo "rdy_us = $&trdyu"
echo "vrect_before_rdy = $&vpre"
* for the fit: storage from the first rise, the level at which the core
* starts, and the hand-over's pace
meas tran t04 when v(vrect)=0.4 rise=1
meas tran vstall find v(vrect) at=0.3u
let vreach = vpre - 0.01
meas tran treach when v(vrect)=$&vreach rise=1
meas tran tref when v(xdut.vref)=0.3 rise=1
meas tran vstart find v(vrect) at=$&tref
meas tran vend avg v(vrect) from=190u to=200u
let vmidh = (vpre + vend) / 2
meas tran thalf when v(vrect)=$&vmidh rise=last
let t04u = t04 * 1e6
let trefu = tref * 1e6
let thalfu = (thalf - trdy) * 1e6
echo "t04_us = $&t04u"
let treachu = treach * 1e6
echo "vrect_stall = $&vstall"
echo "reach_us = $&treachu"
let k = 0
foreach lv 1.2 1.3 1.4 1.5 1.6
  meas tran tl when v(vrect)=$lv rise=1
  let tlu = tl * 1e6
  echo "cross_$&k = $&tlu"
  let k = k + 1
end
echo "tref_us = $&trefu"
echo "vrect_at_start = $&vstart"
echo "vrect_end = $&vend"
echo "hand_half_us = $&thalfu"
.endc
