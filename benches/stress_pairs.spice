* Rectifier terminal pairs
* The largest voltage of each pair over ta-tb, set by the including deck.
.control
* node voltages of the rectifier, VSS = 0
let n_vss = 0*v(vrect)
let n_vrect = v(vrect)
let n_rfp = v(rfp)
let n_rfn = v(rfn)
let n_s1 = v(xdut.xrect.s1)
let n_s2 = v(xdut.xrect.s2)
let n_x1p = v(xdut.xrect.x1p)
let n_x1n = v(xdut.xrect.x1n)
let n_x2p = v(xdut.xrect.x2p)
let n_x2n = v(xdut.xrect.x2n)
let n_x3p = v(xdut.xrect.x3p)
let n_x3n = v(xdut.xrect.x3n)

* terminal pairs, each once. Stage k: low node L, high node H, half-cell
* node X (its devices' drain), the opposite node Y (their gate). Every body
* sits on its device's source: the stage-1 NMOS on VSS, the stage-2 and
* stage-3 NMOS in p-wells on L, each PMOS in an n-well on H.
* MOSFET X-L Y-L Y-X (NMOS) and X-H Y-H (PMOS); coupling MIM X-RF; storage
* MIMs S-VSS; deep n-well (VRECT) to the substrate and to each p-well.
set na = ( x1p x1n x1p x1p x1n x1p x1n )
set nb = ( vss vss x1n s1 s1 rfp rfn )
set na = ( $na x2p x2n x2p x2p x2n x2p x2n )
set nb = ( $nb s1 s1 x2n s2 s2 rfp rfn )
set na = ( $na x3p x3n x3p x3p x3n x3p x3n )
set nb = ( $nb s2 s2 x3n vrect vrect rfp rfn )
set na = ( $na s1 s2 vrect s1 s2 )
set nb = ( $nb vss vss vss vrect vrect )

* largest |difference| of each pair over the window, and the worst pair
let k = 1
let worst = 0
set wa = none
set wb = none
foreach a $na
  set b = $nb[$&k]
  let d = abs(n_{$a} - n_{$b})
  meas tran pairmax max d from=$&ta to=$&tb
  if pairmax gt worst
    let worst = pairmax
    set wa = $a
    set wb = $b
  end
  let k = k + 1
end
echo "worst pair: $wa $wb"
echo "stress_max_v = $&worst"
.endc
