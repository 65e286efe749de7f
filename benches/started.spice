* started.spice -- the macro's started state, as .nodeset hints for the
* operating point that the start-up benches take as their verified final value
* (instance XDUT, code at typical). The operating point is accepted only if
* VREF lands within 0.55-0.65 V, the started branch of the bandgap.
.nodeset v(xdut.vref)=0.6 v(vout)=1.2
