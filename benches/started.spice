* Started-state presets
* Presets near the started state for the reference runs; with s0 = 0 every
* preset is 0 V, an unpowered macro, so the ramp runs are untouched.
.ic v(xdut.xbg.x1.va)={0.66*s0} v(xdut.xbg.vb)={0.66*s0} v(xdut.xbg.pg)={s0*(vsup-0.88)}
+ v(xdut.vref)={0.6*s0} v(vout)={1.2*s0}
