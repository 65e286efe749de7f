* trim_code.spice -- the trim code chosen at typical, used by the benches that
* run "at the code chosen at typical" (chain, dropout, startup, iq, psrr).
* Chosen by: (not yet chosen; mid code until the first trim run at tt)
.param code_typ=16
