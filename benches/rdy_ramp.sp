* Slow rises of VRECT
.include cells/nanoharvest.spice
.include benches/fixture.spice
.include benches/trim_code.spice
.param tr=1m ks=1 isup=0 rsup=10
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle
* feeds: one of the two is zeroed (isup = 0, or ks = 0 behind 1 GOhm)
VSUP VS 0 PWL(0 0 {tr} {ks*vdd})
RSUP VS VRECT {rsup}
ISUP 0 VRECT PWL(0 0 {tr} {isup})
CL VOUT 0 100p
RLOAD VOUT 0 12k
XF VOUT T4 T3 T2 T1 T0 0 fuses code={code_typ}
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy)
.control
* worst values kept in variables: vectors stay with their run's plot
set vrmin = 10
set rises = 0
set errw = 0
foreach feed 0 1
  foreach t 1e-3 1e-2
    if $feed eq 0
      alterparam ks = 1
      alterparam rsup = 10
      alterparam isup = 0
    else
      alterparam ks = 0
      alterparam rsup = 1e9
      alterparam isup = 2e-4
    end
    alterparam tr = $t
    reset
    let tend = $t + 100e-6
    let tmax = $t / 2000
    tran $&tmax $&tend 0 $&tmax uic
    * RDY counted high above half of VRECT plus 0.2 V: below about 0.4 V
    * the flag's inverters are not switching and it just follows VRECT
    let rr = v(xdut.rdy) - 0.5 * v(vrect) - 0.2
    let vrdy = 10
    let nr = 0
    if vecmax(rr) gt 0
      meas tran trdy when rr=0 rise=1
      meas tran vrdym find v(vrect) at=$&trdy
      meas tran vrefm find v(xdut.vref) at=$&trdy
      let vrdy = vrdym
      * rises of RDY: one unless it falls again
      let tchk = trdy + 1e-6
      meas tran rrmin min rr from=$&tchk to=$&tend
      let nr = 1
      if rrmin lt 0
        let nr = 2
      end
    end
    meas tran voh max v(vout) from=$t to=$&tend
    meas tran vol min v(vout) from=$t to=$&tend
    let err = max(abs(voh - 1.2), abs(vol - 1.2)) / 1.2 * 100
    echo "feed $feed (0: 10 Ohm supply, 1: 0.2 mA source), rise $t s: RDY at VRECT $&vrdy V (VREF $&vrefm V), RDY rises $&nr, |VOUT - 1.20 V| after the rise $&err %"
    if vrdy lt $vrmin
      set vrmin = "$&vrdy"
    end
    if nr gt $rises
      set rises = "$&nr"
    end
    if err gt $errw
      set errw = "$&err"
    end
  end
end
echo "rdy_vrect_min_v = $vrmin"
echo "rdy_rises = $rises"
echo "vout_err_pct = $errw"
.endc
.end
