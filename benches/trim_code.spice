* trim_code.spice -- the trim code chosen at typical, used by the benches that
* run "at the code chosen at typical" (chain, dropout, startup, startup_slow,
* startup_offset, onset_dc, onset, iq, psrr).
* Chosen by: the production procedure (trim/procedure.py) on the schematic
* without mismatch at tt, 27 C, VRECT 1.6 V, 100 uA:
*   signoff sim signoff/nanoharvest.toml trim --corner tt --samples 0
* which printed code = 16 (VOUT 1.19792 V at mid code, -0.17 %; the smallest
* bit step 7.2 mV, so no other code is nearer 1.20 V).
.param code_typ=16
