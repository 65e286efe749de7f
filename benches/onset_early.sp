* Onset peak from a 1 mA source, up to RDY
* The macro from zero with the rectifier's output as a 1 mA current source,
* as the onset_dc bench's 1 mA run, read only until the coarse clamp has
* held VRECT through RDY and the first 10 us of the limiter's hand-over. The
* settled clamp that the hand-over ends at (150-250 us) is not read here:
* each sample's settled clamp at its trimmed code is the clamp row's.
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
* 45 us, or 90 us where RDY rises after 35 us; steps of 50 ns at most (the
* peak within 0.4 mV of 20 ns steps over 20 samples a corner)
set covered = 0
foreach tstop 45 90
  if $covered lt 0.5
    let tstopv = $tstop * 1e-6
    reset
    tran 20n $&tstopv 0 50n uic
    let trdyu = -1
    if vecmax(v(xdut.rdy)) gt 0.8
      meas tran trdy when v(xdut.rdy)=0.8 rise=1
      let trdyu = trdy * 1e6
    end
    if (trdyu gt 0) and (trdyu lt $tstop - 10)
      set covered = 1
    end
    echo "run to $tstop us: RDY at $&trdyu us (-1: not yet)"
  end
end
meas tran vpk max v(vrect)
* highest VRECT (10: RDY not risen 10 us before the run's end)
let peak = 10
if $covered gt 0.5
  let peak = vpk
end
echo "rdy_us = $&trdyu"
* row onset_peak_samples
echo "vrect_peak_v = $&peak"
.endc
.end
