* Trim code chosen at typical
* Chosen by the production procedure on the schematic without mismatch at tt
* (signoff sim signoff/nanoharvest.toml trim --corner tt --samples 0), which
* printed code 16: VOUT at mid code 2.9 mV low, the smallest step 7.2 mV.
.param code_typ=16
