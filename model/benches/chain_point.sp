* Whole chain at one power and load
.include benches/lmatch.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param f0=915e6
.param fs1=0.346 fs2=0.684
.csparam ncyc={ncyc}
.csparam pvr_c={pvr}
.csparam vtol_c={vtol}
VP SP0 0 SIN(0 {arf/2} {f0})
VN SN0 0 SIN(0 {-arf/2} {f0})
RSP SP0 SP 25
RSN SN0 SN 25
XM SP SN RFP RFN lmatch
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
CL VOUT 0 100p
RLOAD VOUT 0 {rl}
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
* the preset feed, for the DC solution only
IPRE 0 VRECT PWL(0 {ipre} 1n 0)
* with hold 1, chain_hold.sp holds VRECT at pvr
.csparam hold_c={hold}
.ic v(xdut.xrect.s1)={fs1*pvr} v(xdut.xrect.s2)={fs2*pvr}
.param frg=1
.ic v(xdut.xbg.x1.xsu.d)=0.24 v(xdut.xbg.x1.xsu.cd)={0.9*pvr} v(xdut.xlim.x1.rg)={frg*pvr}
.nodeset v(xdut.xbg.x1.va)=0.7 v(xdut.xbg.vb)=0.7 v(xdut.xbg.x1.vc)=0.65 v(xdut.xbg.pg)={pvr-0.9}
+ v(xdut.vref)=0.6
.save v(vout) v(vrect) v(xdut.rdy) v(xdut.vref)
.control
* RG's preset at fractions of pvr until the DC solution is the started
* state (RDY high, VREF 0.3-0.65 V, VRECT within vtol of pvr); if none is,
* the same fractions again with the operating point found by gmin stepping
* from the start (noopiter), another path among the macro's DC solutions
* (commit 9ad4f4f, ss_cold, 0 dBm, 300 uA: no fraction gave the started state by the
* first path, 0.95 did by the second)
set pfound = 0
foreach path 0 1
  if $pfound lt 1
    foreach fr 1 0.97 0.95 0.93 0.9 0.85
      if $pfound lt 1
        alterparam frg = $fr
        reset
        if $path gt 0
          option noopiter
        end
        tran 1p 2p
        let ok0 = (v(xdut.rdy)[0] gt 0.9 * v(vrect)[0]) and (v(xdut.vref)[0] gt 0.3) and (v(xdut.vref)[0] lt 0.65)
        let ok1 = abs(v(vrect)[0] - pvr_c) lt vtol_c
        if ok0 * ok1 gt 0.5
          set pfound = 1
          echo "preset_rg_fraction = $fr"
          echo "preset_op_path = $path"
        end
      end
    end
  end
end
echo "preset_found = $pfound"
let tstop = ncyc / 915e6
tran 21.86p $&tstop 0 21.86p
let tp = 1/915e6
let pv = v(vrect)[0]
let pvo = v(vout)[0]
echo "preset_vrect = $&pv"
echo "preset_vout = $&pvo"
* the mean current into the hold over the second half
if hold_c gt 0.5
  let h0 = ncyc / 2 * tp
  let h1 = ncyc * tp
  meas tran ih avg vhold#branch from=$&h0 to=$&h1
  echo "ihold = $&ih"
end
* means over each block of 100 cycles
let k = 0
while k < ncyc / 100
  let a = k * 100 * tp
  let b = (k + 1) * 100 * tp
  meas tran vo avg v(vout) from=$&a to=$&b
  meas tran vr avg v(vrect) from=$&a to=$&b
  meas tran ry min v(xdut.rdy) from=$&a to=$&b
  echo "vout_$&k = $&vo"
  echo "vrect_$&k = $&vr"
  echo "rdy_$&k = $&ry"
  let k = k + 1
end
.endc
