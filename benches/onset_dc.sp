* onset_dc -- carrier onset with the rectifier's output as a current source: the macro from zero, 100 uA + 100 pF, code chosen at typical
* Rows onset_peak and onset_reach (project's own; second design review,
* cases 1 and 2). At t = 0 every node is at 0 V and a current steps into
* VRECT within 10 ns, as the rectifier's output does when a carrier arrives;
* the RF port is idle. Two currents: 1 mA, more than the rectifier gives at
* +3 dBm (547 uA at the 1.85 V clamp, tt), for the fastest rise and the
* highest peak while only the coarse clamp holds VRECT; and 0.2 mA, a weak
* carrier that the limiter's 2 mA shunt could pull down if it were enabled
* while VREF is still low. Figures: the highest VRECT over both runs, and
* the worse |VOUT - 1.20 V| averaged over the last 5 us (the chain must have
* reached regulation), and the worse |VOUT - 1.20 V| from the moment VOUT
* is first within 1 % to the end of the run, 200 us, past the limiter's
* hand-over from its coarse clamp: a rail that has come up must stay up.
* Counted from 1 %, not 2 %, so that the figure shows the margin left and
* not the entry point. The carrier's own onset, with the rectifier pumping from zero,
* runs outside CI (benches/onset.sp).
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param isrc=1m
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
ISRC 0 VRECT PWL(0 0 10n {isrc})
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.rdy)
.control
* worst values kept in variables: vectors stay with their run's plot
set peak = 0
set errw = 0
set holdw = 0
set rdyw = 0
foreach cur 1e-3 2e-4
  alterparam isrc = $cur
  reset
  tran 20n 200u 0 20n uic
  meas tran vpk max v(vrect)
  meas tran vo avg v(vout) from=45u to=50u
  let err = abs(vo - 1.2) / 1.2 * 100
  * RDY time and turn-on time only where they exist (a failed measure voids
  * the run; the figures below must still print)
  let trdyu = -1
  if vecmax(v(xdut.rdy)) gt 0.8
    meas tran trdy when v(xdut.rdy)=0.8 rise=1
    let trdyu = trdy * 1e6
  end
  let tonu = -1
  let errv = abs(v(vout) - 1.2) / 1.2
  if err lt 2
    meas tran ton when errv=0.02 cross=last
    let tonu = ton * 1e6
  end
  * worst |VOUT - 1.20 V| from the first time within 1 % (100: never
  * within 1 %), and from RDY on
  let hold = 100
  if vecmin(errv) lt 0.01
    meas tran tin when errv=0.01 cross=1
    meas tran holdm max errv from=$&tin to=200u
    let hold = holdm * 100
  end
  let rdyerr = 100
  if trdyu gt 0
    meas tran rdym max errv from=$&trdy to=200u
    let rdyerr = rdym * 100
  end
  echo "source $cur A: peak VRECT $&vpk V, RDY at $&trdyu us, VOUT within 2 % from $&tonu us (-1: never), end error $&err %, worst once within 1 % $&hold %, from RDY on $&rdyerr %"
  if vpk gt $peak
    set peak = "$&vpk"
  end
  if err gt $errw
    set errw = "$&err"
  end
  if hold gt $holdw
    set holdw = "$&hold"
  end
  if rdyerr gt $rdyw
    set rdyw = "$&rdyerr"
  end
end
* row onset_peak
echo "vrect_peak_v = $peak"
* row onset_reach
echo "vout_end_err_pct = $errw"
* row onset_hold
echo "vout_hold_err_pct = $holdw"
* the same from RDY on: the hand-over's own excursion
echo "vout_after_rdy_err_pct = $rdyw"
.endc
.end
