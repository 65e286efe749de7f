# Nanoharvest

Nanoharvest is a SKY130 hard macro for a batteryless UHF sensor tag: it
takes a 915 MHz carrier on a differential RF port, rectifies it, and gives a
trimmed 1.20 V rail for up to 300 uA. One macro holds the rectifier (three
differential self-threshold-cancelling stages with their storage), a shunt
limiter with a coarse clamp for carrier onset, a current-mode bandgap with
its op-amp, start-up and 5-bit trim segment, and an LDO. Its only supply is
the rectified node VRECT. The design is on transistors of the sky130A kit,
as hand-written SPICE subcircuits; nothing is drawn yet.

```
            off-macro                      nanoharvest
  50 Ohm ──┤ L-match ├── RFP/RFN ─►┌────────────┐ VRECT 1.45-1.85 V
  source   │ 35 nH,  │             │ rectifier  ├──────┬──────────────┬──────────────┐
           │ 0.3 pF  │             │ 3 SVC      │      │              │              │
                                   │ stages     │      ▼              ▼              ▼
                                   │ + 30 pF    │ ┌─────────┐  ┌─────────────┐  ┌─────────┐
                                   └────────────┘ │ limiter │  │ bandgap     │  │ ldo     ├─► VOUT 1.20 V
                                                  │ shunt,  │◄─┤ + bgr_opamp │─►│ PMOS    │   0-300 uA
                                                  │ fine    │  │ + bgr_start │  │ pass,   │   (100 pF
                                                  │ loop +  │  │ + 5-bit trim│  │ Miller  │    outside)
                                                  │ coarse  │  └──────▲──────┘  └─────────┘
                                                  │ clamp   │         │
                                                  └─────────┘   TRIM4..0 (fuse bank, VOUT levels)
             bandgap -> limiter: VREF, IB_LIM, RDY      bandgap -> ldo: VREF, IB_LDO
```

Before RDY the limiter's coarse clamp holds VRECT without bias or reference
(1.47-1.83 V over the corners); RDY rises a delay after the bandgap's
start-up has seen its PNP branch conduct, and only then does the fine loop
take the shunt (VRECT = 3.08 VREF = 1.85 V). VOUT = 2 VREF.

## Results

Whole run `signoff run signoff/nanoharvest.toml` (verdict SIGNOFF OPEN:
everything passed but the model row, which is not built) on the sources of
commit 94a266b, 2026-12-23: figures from the schematic (ngspice, sky130A
models, estimated wire loads), no layout extracted. The table is the run's
spec/table.md; the trim row is 20 mismatch samples at each corner.
`.ci/run` in a fresh clone of commit 0ae914e (the same circuits; the chain
bench with its preset retries; later records and tidying of the trim
instrument), with an empty HOME, printed the same table and ended
SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rectifier PCE at 0 dBm available, 915 MHz, into 10 kOhm, mean of cycles 201-300, extracted once drawn | at least 15 | 61.621 | % | ff_hot | 61.621 | 66.645 | met on the schematic |
| stretch: rectifier PCE at 0 dBm, extracted, typical | at least 30 | 66.645 | % | tt | 66.645 | 66.645 | met on the schematic (stretch) |
| whole chain at +3 dBm, 100 uA: worst \|VOUT - 1.20 V\| over cycles 201-300, typical | at most 2 | 0.14533 | % | tt | 0.14533 | 0.14533 | met on the schematic |
| whole chain at +3 dBm, 100 uA, code chosen at typical: worst \|VOUT - 1.20 V\| over cycles 201-300 | at most 2 | 0.70892 | % | ff_hot | 0.020667 | 0.70892 | met on the schematic |
| whole chain at +3 dBm, 100 uA: highest rectified node over cycles 201-300 | at most 1.95 | 1.8541 | V | ss_cold | 1.8449 | 1.8541 | met on the schematic |
| reference and LDO: time from the start of a 1 us ramp of VRECT to 1.6 V until VOUT stays within 2% of its final value, 100 uA | at most 10 | 9.5385 | us | ss_cold | 6.3932 | 9.5385 | met on the schematic |
| self-biased start-up: VRECT ramps to the corner's supply in 1 ms; \|VOUT - final\| 50 us after the ramp ends, 100 uA | at most 2 | 0.0002519 | % | ff_hot | 0.00016704 | 0.0002519 | met on the schematic |
| each mismatch sample trimmed by the production procedure at 27 C and 1.6 V, then worst \|VOUT - 1.20 V\| over VRECT 1.45-1.75 V and -20 to 85 C, 100 uA | at most 2 | 1.5155 | % | ss_cold sample 17 | 0.2717 | 1.5155 | met on the schematic |
| VOUT at VRECT = 1.45 V and 300 uA, code chosen at typical | at least 1.176 | 1.1877 | V | ff_hot | 1.1877 | 1.1961 | met on the schematic |
| LDO loop phase margin, least over loads from 0 to 300 uA, 100 pF | at least 45 | 53.521 | deg | ff_hot | 53.521 | 58.395 | met on the schematic |
| quiescent current of reference, start-up, LDO and limiter at 1.6 V, no load, from a transient | at most 40 | 20.103 | uA | tt | 20.103 | 20.103 | met on the schematic |
| stretch: supply rejection from VRECT to VOUT at 10 kHz, 100 uA | at least 40 | 21.064 | dB | ss_cold | 21.064 | 22.862 | missed on the schematic (stretch) |
| trim segment: VOUT at mid code less VOUT at the lowest code, as % of mid code | at least 8 | 9.6881 | % | ss_cold | 9.6881 | 9.7121 | met on the schematic |
| trim segment: VOUT at the highest code less VOUT at mid code, as % of mid code | at least 8 | 9.0563 | % | ss_cold | 9.0563 | 9.0835 | met on the schematic |
| trim segment: highest voltage on any of its nodes, over all codes | at most 0.5 | 0.11315 | V | tt | 0.1128 | 0.11315 | met on the schematic |
| trim segment: largest transmission-gate on-resistance as % of the smallest step's resistance | at most 1 | 0.57381 | % | ff_hot | 0.4751 | 0.57381 | met on the schematic |
| bandgap op-amp loop phase margin | at least 45 | 57.403 | deg | ss_cold | 57.403 | 63.548 | met on the schematic |
| limiter loop phase margin, least over shunt currents from 10 uA to 1 mA at the clamp | at least 45 | 79.008 | deg | ss_cold | 79.008 | 80.571 | met on the schematic |
| Verilog-A model against the transistors: worst \|VOUT difference\| across available power and load, parameters from block benches at the same corner | at most 15 |  | mV |  |  |  | not measured |
| self-biased start-up from a 1 ms ramp of VRECT to the corner's supply at -20 C, op-amp offset +3 mV and -3 mV: worse \|VOUT - final\| 50 us after the ramp, final from the started solution with the same offset, 100 uA | at most 2 | 0.00032476 | % | ff_hot temp=-20 | 0.00016216 | 0.00032476 | met on the schematic |
| carrier onset from zero, rectifier output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF: highest VRECT | at most 1.95 | 1.836 | V | ss_cold | 1.496 | 1.836 | met on the schematic |
| carrier onset from zero, rectifier output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF, code chosen at typical: worse \|VOUT - 1.20 V\| over 45-50 us | at most 2 | 0.7875 | % | ff_hot | 0.057417 | 0.7875 | met on the schematic |

Rows of the project's own (startup_offset, onset_peak, onset_reach) follow
the second design review. What is not met or not built is listed, with its
reason, in `signoff/pending`, which CI prints. The design's failures, with
cause and fix, are in the design notes; the review findings R1-R8 and
their runs in the design review record; the second review's cases in
"Design review: cases that held"; figures and curves in the datasheet.

## Commands

    make            # the main job: the whole chain, +3 dBm carrier in, 1.20 V out, at typical
    make test       # the tests: pytest, then the whole sign-off (CI runs this)

Other targets: `make sim-BENCH` (one bench at tt), `make corners-BENCH`,
`make onset` and `make brownout` (kept outside CI, results in
the design review record), `make minutes` (time per bench), `make tune-lmatch`.

## Tools this project needs

- `signoff`, the sign-off command installed on the machine: it runs every
  bench at every corner and judges the locked limits
  (signoff/nanoharvest.limits.toml). Its last line is the verdict; only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means all that failed is on
  the pending list.
- ngspice with libngspice (the trim procedure drives it through ctypes),
  the sky130A kit under `$PDK_ROOT`, Python 3.11 (pytest is installed by
  `.ci/run` into build/venv), make and patch.

## Layout of the repository

    cells/      one block a file: rectifier, limiter, bandgap (written by
                cells/gen_bandgap.py), bgr_opamp, bgr_startup, ldo, and the
                top level nanoharvest
    benches/    ngspice decks, one per row family; fixtures; the L-match and
                its tuning script; the typical trim code and the run that chose it
    trim/       the production trim procedure and its ngspice instrument
    signoff/    the configuration, the locked limits' copy, the pending list
    tests/      pytest cases; cases/ (own inputs); faults/ (planted bugs)
    docs/       design notes, review record; doc/ the second review's cases
