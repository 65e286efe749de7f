* started.spice -- the reference run of the start-up benches: the macro held
* near its started state at t = 0 (core nodes A and B at a conducting VBE,
* the mirror gate bus one source-gate drop below the supply, VREF and VOUT
* at their targets) and then let go at a constant supply for 150 us (RDY and
* the limiter's hand-over from its coarse clamp are over by then). Its end
* is the final value the start-up runs must reach, accepted only when VREF
* lies within 0.55-0.65 V and the dVBE resistor R1 carries at least 20 mV
* (the PNP branch conducts). With s0 = 0 every preset is 0 V, the state of an
* unpowered macro, so the ramp runs are untouched. Decks set s0 and vsup.
.ic v(xdut.xbg.x1.va)={0.66*s0} v(xdut.xbg.vb)={0.66*s0} v(xdut.xbg.pg)={s0*(vsup-0.88)}
+ v(xdut.vref)={0.6*s0} v(vout)={1.2*s0}
