* trim_code.spice -- the trim code chosen at typical, used by the benches that
* run "at the code chosen at typical" (chain, dropout, startup, startup_slow,
* startup_offset, onset_dc, onset, iq, psrr).
* Chosen by: the production procedure (trim/procedure.py) on the schematic
* without mismatch at tt, 27 C, VRECT 1.6 V, 100 uA:
*   signoff sim signoff/nanoharvest.toml trim --corner tt --samples 0
* which printed code = 16 (VOUT at mid code -0.24 %, 2.9 mV low; the smallest
* bit step 7.2 mV, so no other code is nearer 1.20 V). Run again after the
* bandgap's mirrors grew to w=4 l=16: still 16.
.param code_typ=16
