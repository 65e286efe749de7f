# Nanoharvest

Nanoharvest is a SKY130 hard macro for a batteryless UHF sensor tag. It
takes a 915 MHz carrier on a differential RF port, rectifies it, and gives
a trimmed 1.20 V rail for up to 300 uA. Its only supply is the rectified
node VRECT. The macro holds five blocks: a three-stage differential
self-threshold-cancelling rectifier with its storage, a shunt limiter with a
coarse clamp for carrier onset, a current-mode bandgap with its op-amp,
start-up and 5-bit trim segment, and an LDO. The rectifier is drawn (Magic,
the kit's device generators) and simulated from its extracted netlist; the
other blocks are hand-written SPICE on the sky130A kit.

```
            off-macro                      nanoharvest
  50 Ohm ──┤ L-match ├── RFP/RFN ─►┌────────────┐ VRECT 1.45-1.85 V
  source   │ 35 nH,  │             │ rectifier  ├──────┬──────────────┬──────────────┐
           │ 0.3 pF  │             │ 3 SVC      │      │              │              │
                                   │ stages,    │      ▼              ▼              ▼
                                   │ 29.6 pF,   │ ┌─────────┐  ┌─────────────┐  ┌─────────┐
                                   │ drawn      │ │ limiter │  │ bandgap     │  │ ldo     ├─► VOUT 1.20 V
                                   └────────────┘ │ shunt,  │◄─┤ + bgr_opamp │─►│ PMOS    │   0-300 uA
                                                  │ fine    │  │ + bgr_start │  │ pass,   │   (100 pF
                                                  │ loop +  │  │ + 5-bit trim│  │ cascode │    outside)
                                                  │ coarse  │  └──────▲──────┘  │ comp.   │
                                                  │ clamp   │         │         └─────────┘
                                                  └─────────┘   TRIM4..0 (fuse bank, VOUT levels)
             bandgap -> limiter: VREF, IB_LIM, RDY      bandgap -> ldo: VREF, IB_LDO
```

Before RDY the limiter's coarse clamp holds VRECT without bias or reference
(1.47-1.83 V over the corners). RDY rises a delay after the bandgap's
start-up has seen its PNP branch conduct. The fine loop then takes the
shunt, and a slow ramp lifts the coarse clamp above it, so VRECT climbs to
3.08 VREF = 1.85 V. VOUT = 2 VREF.

## Results

The whole run is `make test` (`signoff run signoff/rectifier.toml`, then
`signoff run signoff/nanoharvest.toml`), here `.ci/run` in a fresh clone of
commit 097bc32 with an empty HOME (later commits change documents only),
2026-12-26, 30 minutes (1788 s) on 8 cores with nothing else running,
pytest included. Runs of the same circuits on commits 3bd4f2d, cec0832
and 5f76539 took 39, 34 and 25 minutes, so the 30 minutes set for CI is
not met with a margin (pending, ci_minutes). The drawn rectifier's
configuration ended SIGNOFF PASS (DRC, LVS, extraction, PCE at every
corner, its layout fault). The macro's ended SIGNOFF OPEN, so nothing is
signed off: the two failures, the project's own rows lim_coarse_pm (with
8.2 nF on VRECT) and model_turn_on (ss_cold), are on the pending list; the
stretch row psrr_stretch is missed and gates nothing. Both planted
circuit faults were caught. The table is the run's spec/table.md, with a
last column saying what each row ran on: the rectifier alone from its
extracted layout (C only), the macro with its schematic blocks (estimated
wire loads) and the extracted rectifier, or the Verilog-A model against
those. The rows over samples (trim, trim_verdict, startup_samples,
onset_peak_samples and the clamp rows) are 20 fixed-seed mismatch samples
at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| rectifier PCE at 0 dBm available, 915 MHz, into 10 kOhm, mean of cycles 201-300, extracted once drawn | at least 15 | 55.504 | % | ff_hot | 55.504 | 63.304 | met | extracted |
| stretch: rectifier PCE at 0 dBm, extracted, typical | at least 30 | 63.304 | % | tt | 63.304 | 63.304 | met (stretch) | extracted |
| whole chain at +3 dBm, 100 uA: worst \|VOUT - 1.20 V\| over cycles 201-300, typical | at most 2 | 0.0065833 | % | tt | 0.0065833 | 0.0065833 | met on the schematic | schematic, extracted rectifier |
| whole chain at +3 dBm, 100 uA, code chosen at typical: worst \|VOUT - 1.20 V\| over cycles 201-300 | at most 2 | 0.5255 | % | ff_hot | 0.0065833 | 0.5255 | met on the schematic | schematic, extracted rectifier |
| whole chain at +3 dBm, 100 uA: highest rectified node over cycles 201-300 | at most 1.95 | 1.8611 | V | ss_cold | 1.8511 | 1.8611 | met on the schematic | schematic, extracted rectifier |
| reference and LDO: time from the start of a 1 us ramp of VRECT to 1.6 V until VOUT stays within 2% of its final value, 100 uA | at most 10 | 8.7835 | us | ss_cold | 5.5884 | 8.7835 | met on the schematic | schematic, extracted rectifier |
| self-biased start-up: VRECT ramps to the corner's supply in 1 ms; \|VOUT - final\| 50 us after the ramp ends, 100 uA | at most 2 | 0.0013353 | % | ss_cold | 0.00041706 | 0.0013353 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample trimmed by the production procedure at 27 C and 1.6 V, then worst \|VOUT - 1.20 V\| over VRECT 1.45-1.75 V and -20 to 85 C, 100 uA | at most 2 | 0.791 | % | ff_hot sample 2 | 0.1368 | 0.791 | met on the schematic | schematic, extracted rectifier |
| VOUT at VRECT = 1.45 V and 300 uA, code chosen at typical | at least 1.176 | 1.1901 | V | ff_hot | 1.1901 | 1.1978 | met on the schematic | schematic, extracted rectifier |
| LDO loop phase margin, least over loads from 0 to 300 uA, 100 pF | at least 45 | 47.112 | deg | ff_hot | 47.112 | 56.554 | met on the schematic | schematic |
| quiescent current of reference, start-up, LDO and limiter at 1.6 V, no load, from a transient | at most 40 | 25.017 | uA | tt | 25.017 | 25.017 | met on the schematic | schematic, extracted rectifier |
| stretch: supply rejection from VRECT to VOUT at 10 kHz, 100 uA | at least 40 | 28.483 | dB | ss_cold | 28.483 | 33.228 | missed on the schematic (stretch) | schematic, extracted rectifier |
| trim segment: VOUT at mid code less VOUT at the lowest code, as % of mid code | at least 8 | 9.6627 | % | ff_hot | 9.6627 | 9.6829 | met on the schematic | schematic |
| trim segment: VOUT at the highest code less VOUT at mid code, as % of mid code | at least 8 | 9.0525 | % | ss_cold | 9.0525 | 9.1146 | met on the schematic | schematic |
| trim segment: highest voltage on any of its nodes, over all codes | at most 0.5 | 0.11338 | V | tt | 0.11299 | 0.11338 | met on the schematic | schematic |
| trim segment: largest transmission-gate on-resistance as % of the smallest step's resistance | at most 1 | 0.57381 | % | ff_hot | 0.4751 | 0.57381 | met on the schematic | schematic |
| bandgap op-amp loop phase margin | at least 45 | 46.653 | deg | ff_hot | 46.653 | 48.172 | met on the schematic | schematic |
| limiter loop phase margin, least over shunt currents from 10 uA to 1 mA at the clamp | at least 45 | 52.11 | deg | ff_hot | 52.11 | 53.016 | met on the schematic | schematic |
| Verilog-A model against the transistors: worst \|VOUT difference\| across available power and load, parameters from block benches at the same corner | at most 15 | 9.146 | mV | ff_hot | 2.37 | 9.146 | met on the schematic | model, against schematic blocks and extracted rectifier |
| bandgap op-amp loop phase margin with 12 kOhm and with 11.9 kOhm on VOUT: their difference | at most 0.5 | 0.0001 | deg | tt | 1.4211e-14 | 0.0001 | met on the schematic | schematic |
| limiter fine loop: damping ratio of VRECT's ring after a 10 % step of the rectifier stand-in's current, least over shunt currents 10 uA, 100 uA, 1, 1.5 and 2 mA at the clamp, with no storage on VRECT and with 8.2 nF (0.42 is the damping of a 45 deg margin, a ring falling to 23 % each half period) | at least 0.42 | 0.63763 |  | ff_hot | 0.63763 | 0.74526 | met on the schematic | schematic |
| coarse clamp (RDY low) loop phase margin at the shunt-gate break, least over shunt currents 10 uA, 100 uA, 1 mA and 2 mA, every crossing of unity, with no storage on VRECT and with 8.2 nF | at least 45 | 11.758 | deg | ss_cold | 11.758 | 17.891 | missed on the schematic | schematic |
| shunt current at VRECT = 1.85 V with its gate driven fully on by the fine loop (tap 0.1 V above its own at the OTA), started bandgap | at least 2.5 | 8.8735 | mA | ff_hot | 8.8735 | 25.196 | met on the schematic | schematic |
| each mismatch sample through the production trim step at 27 C and 1.6 V, 100 uA: 1 when it passes (the verify reading within 0.5 % of 1.20 V, within 1.8 mV of its prediction and 0.5 mV of an earlier reading of its code), 0 when it fails or is refused (a reading outside 0.90-1.50 V, a bit that moves VOUT by less than 1 mV, no code predicted within 0.5 %) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic, extracted rectifier |
| self-biased start-up from a 1 ms ramp of VRECT to the corner's supply at -20 C, op-amp offset +3 mV and -3 mV: worse \|VOUT - final\| 50 us after the ramp, final from the started solution with the same offset, 100 uA | at most 2 | 0.0020255 | % | ss_cold temp=-20 | 0.00043057 | 0.0020255 | met on the schematic | schematic, extracted rectifier |
| carrier onset from zero, rectifier output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF: highest VRECT | at most 1.95 | 1.8632 | V | tt | 1.8538 | 1.8632 | met on the schematic | schematic, extracted rectifier |
| carrier onset from zero, rectifier output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF, code chosen at typical: worse \|VOUT - 1.20 V\| over 45-50 us | at most 2 | 0.84567 | % | ff_hot | 0.055167 | 0.84567 | met on the schematic | schematic, extracted rectifier |
| carrier onset from zero, rectifier output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF, code chosen at typical: worse \|VOUT - 1.20 V\| from the first time VOUT is within 1 % of 1.20 V to 200 us (counted from 1 %, so the figure reads at least about 1 % and shows the margin to the 2 % limit) | at most 2 | 0.99753 | % | ss_cold | 0.99123 | 0.99753 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample, code chosen at typical: time from the start of a 1 us ramp of VRECT to 1.6 V until VOUT stays within 2 % of its final value (its mean over 45-50 us, or over 395-400 us where it still moves by 0.2 % over 40-50 us), 100 uA | at most 10 | 9.6168 | us | ss_cold sample 19 | 5.2086 | 9.6168 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample, code chosen at typical: carrier onset from zero, rectifier output as a 1 mA current source, 100 uA + 100 pF: highest VRECT from zero until 10 us or more after RDY (the coarse clamp, RDY and the hand-over's start; the settled clamp of each sample, at its trimmed code, is row clamp) | at most 1.95 | 1.8542 | V | ss_cold sample 16 | 1.4546 | 1.8542 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample at its trimmed code and the corner's temperature, 100 uA + 100 pF, after a start from zero by the rectifier's stand-in: VRECT at the clamp, settled, RDY high, fed by 1 mA and by 2 mA into the macro's own storage; the higher of the two | at most 1.95 | 1.9187 | V | tt sample 10 | 1.8053 | 1.9187 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample at its trimmed code and the corner's temperature, no storage on VRECT, 100 uA + 100 pF: highest VRECT after the clamp feed rises from 1 mA (settled) to 2 mA in 1.5 us, a reader's modulation edge | at most 1.95 | 1.9479 | V | tt sample 10 | 1.8313 | 1.9479 | met on the schematic | schematic, extracted rectifier |
| each mismatch sample at its trimmed code and the corner's temperature, 6.8 nF on VRECT (the tag's storage, off the macro), 100 uA + 100 pF, fed by the rectifier's stand-in at +3 dBm (its current at the 1.85 V clamp, 521 / 486 / 521 uA, and output resistance) from zero to the settled clamp: highest VRECT after the stand-in's current falls to zero in 1.5 us, stays off 13.1 us and returns in 1.5 us | at most 1.95 | 1.9069 | V | tt sample 10 | 1.7888 | 1.9069 | met on the schematic | schematic, extracted rectifier |
| onset from zero, the rectifier's output as a 1 mA or 0.2 mA current source, 100 uA + 100 pF: the larger \|difference\| of the turn-on times (VOUT first within 2 % of 1.20 V), Verilog-A model against the transistors | at most 2 | 3.136 | us | ss_cold | 0.517 | 3.136 | missed on the schematic | model, against schematic blocks and extracted rectifier |
| whole chain at +3 and +6 dBm, 100 uA: largest voltage across any terminal pair of any rectifier device over cycles 201-300 | at most 1.95 | 1.8651 | V | ss_cold arf=1.262 | 1.8511 | 1.8651 | met on the schematic | schematic, extracted rectifier |
| reader command with 6.8 nF on VRECT, the rectifier at +3 dBm as a current source with its output resistance, cut to zero in each low pulse (1.5 us edges): a 12.5 us delimiter and four data-0 symbols at Tari 25 us with 13.1 us low pulses, 100 uA + 100 pF, code chosen at typical: worst \|VOUT - 1.20 V\| from the delimiter to 40 us after the last symbol | at most 2 | 1.1387 | % | ff_hot | 0.54583 | 1.1387 | met on the schematic | schematic, extracted rectifier |
| the same reader command: 1 when RDY stays above 0.9 VRECT from the delimiter to 40 us after the last symbol, else 0 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic, extracted rectifier |
| the same reader command: highest VRECT from the delimiter to 40 us after the last symbol | at most 1.95 | 1.8606 | V | ss_cold | 1.85 | 1.8606 | met on the schematic | schematic, extracted rectifier |

The rectifier's own configuration judged its locked row on the extracted
layout in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| drawn rectifier, extracted: PCE at 0 dBm available, 915 MHz, into 10 kOhm, mean of cycles 201-300 | at least 15 | 55.504 | % | ff_hot | 55.504 | 63.304 | met |

At ss_cold it read 61.268 %.

Rows of the project's own (from the bandgap loop's load spread on)
follow the design reviews. What is not met or not built is listed, with
its reason, in `signoff/pending`, which CI prints. Failures met in the design, with cause
and fix, are in the design notes; the review findings and the runs that
cover them in the design review; runs kept outside CI in the run records.


## Layout

![rectifier layout](doc/plots/rectifier_layout.png)

The drawn rectifier, about 197 x 196 um: coupling capacitors on top
(RFP left, RFN right), the devices on the RF axis, the VRECT storage below.

## Commands

    make            # the main job: the whole chain, +3 dBm carrier in, 1.20 V out, at typical
    make test       # the tests: pytest, the layout, then the whole sign-off (CI runs this)

Other targets: `make layout` (the rectifier's GDS into build/layout/),
`make layout-plot` (its picture), `make sim-BENCH` (one bench at tt),
`make corners-BENCH`, `make crossings`, and runs kept outside CI whose
results are in the run records: `make onset`, `make onset-stress`,
`make brownout`, `make minutes`, `make tune-lmatch`, `make plots` (the
datasheet's curves), `make model-records` (the model's VOUT and turn-on
against available power), `make yield` (trim yield over model draws),
`make command-feed` (the least feed that carries a reader command, on the
model) and `make command-curve` (the command bench's curve).

## Tools this project needs

- `signoff`, the sign-off command installed on the machine. It builds
  nothing: it runs every bench at every corner, checks the drawn rectifier's
  DRC and LVS, simulates its extracted netlist, applies the planted faults
  and judges the locked limits. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
  on the pending list.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- Magic (the layout script), ngspice with libngspice (the trim procedure
  drives it through ctypes), the sky130A kit under `$PDK_ROOT`, Python 3.11
  (pytest and NumPy are installed by `.ci/run` into build/venv; the model
  bench runs the machine's python3 with NumPy), make and patch.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFP, RFN | in | differential carrier from the off-macro L-match |
| VRECT | inout | rectified node and the macro's only supply, 1.45-1.85 V in operation; the storage pin: C_S from VRECT to VSS outside the macro carries reader commands (6.8 nF for 100 uA; the datasheet's storage section) |
| VOUT | out | regulated 1.20 V rail, 0-300 uA; its 100 pF sits outside |
| TRIM4..TRIM0 | in | trim code from the external fuse bank at VOUT levels; 16 is mid; a low or unpowered pin reads 0 (code 0, the lowest VREF) |
| VSS | - | ground and substrate |

## Blocks

| Block | Ports | What it does | Current at tt, 1.6 V |
|---|---|---|---|
| rectifier | RFP RFN VRECT VSS | Three differential SVC stages (VSS to S1, S1 to S2, S2 to VRECT). Each half-cell has a 3.2 pF MIM coupling capacitor, an nfet_01v8_lvt to the stage's low node and a pfet_01v8 to its high node; both gates ride on the opposite half-cell's node. The NMOS of stages 2 and 3 sit in isolated p-wells on their stage's low node, over a deep n-well on VRECT. Storage: 3.2 pF on S1 and S2, 29.6 pF on VRECT. | none (reverse leakage only) |
| limiter | VRECT VREF IB RDY VSS | Fine loop with RDY high: VRECT = VREF (25 + 12)/12 = 1.850 V, a 37-unit res_high_po divider into a PMOS-input five-transistor OTA (lvt pair W/L 16/1 in weak inversion, NMOS mirror W/L 2/4, 0.4 uA tail) driving an nfet_01v8 shunt (W 200, L 0.5), a 2.9 pF lead across the upper string and 2 pF Miller capacitance from the shunt gate to VRECT. Below the clamp a follower holds the shunt gate just under its threshold (a replica of four shunt fingers at 0.1 uA), so a returning carrier meets a conducting shunt. Coarse clamp with RDY low: a three-element diode stack with its first element bypassed, mirrored x5 onto the shunt gate against a sink, 1.47 V (ff_hot) to 1.83 V (ss_cold). Hand-over: RG rises at about 13 mV/us after RDY; while it is low a pfet takes the OTA's whole tail, and as it rises the tail moves to the pair while the coarse sink fades, then RG ends the bypass and the stack's first element is back. | 2.5 uA below the clamp |
| bandgap | VRECT VREF IB_LDO IB_LIM RDY TRIM4..0 VSS | Current-mode core, pnp_05v5 1:8 in a 3 x 3 array: I = VBE1/R2 + VT ln 8/R1, VREF = I R3(code), R2/R1 = 42/4. One res_high_po unit (0.69 x 60 um, 28.8 kOhm) for R1 = 4, R2 = 42, R3 = 18.5 units plus trim. Trim segment at R3's ground end, binary segments of a unit/8, step 0.61 % at code 16, nodes below 0.12 V, each shorted by an NMOS transmission gate (w 48) driven from VRECT through level shifters with 50 nA pull-downs. IB_LDO sinks 1.0 uA, IB_LIM 0.5 uA. The VREF and bias mirrors take the op-amp's bus through 3 MOhm against 3 pF to VRECT (a pole near 18 kHz, bypassed while RDY is low), so above it VREF holds while the loop cannot follow the supply. | core 3 x 1 uA, bias 2 uA (op-amp and start-up apart) |
| bgr_opamp | INP INN OUT VDD VSS IB | Two-stage Miller op-amp: lvt NMOS pair on 0.25 uA, PMOS common source on 1.4 uA into a 9-unit resistor (500 kOhm), 0.6 pF with a 230 kOhm zero resistor, GBW = gm1/CC about 0.6 MHz; a bias-free trickle of about 80 nA keeps a tail while the core is off. | 2 uA |
| bgr_startup | VDD VB VC NB VA PG RDY VSS | Kicks node A with about 1 uA until V(R1) = VB - VC exceeds a PTAT threshold (the PNP branch conducts). RDY rises a delay later: 1 pF charged by a 56 nA copy of the core current, about 14 us; any loss of V(R1) empties it and drops RDY at once. | 0.6 uA |
| ldo | VRECT VREF VOUT IB VSS | VOUT = 2 VREF: folded-cascode error amplifier (lvt PMOS pair W/L 10/1 on 1.5 uA, its bulk on its tail; folding sinks 3 uA a side, W/L 4/4, and a 12/4 cascode mirror, for the offset that moves the trimmed VREF and the clamp), pfet_01v8 pass W 100 L 0.35, 4 x 50 kOhm divider (5.9 uA, the pass device's least current), cascode compensation: 3 pF from VOUT into the folding node, and a lead on the pass gate, 1.5 pF to VRECT through 40 kOhm, for the local loop through the gate. Onset brake: 3 pF from VRECT into an nfet diode, mirrored x3 off the tail, slows VOUT while VRECT rises and the reference runs high; 4 MOhm of res_high_po empties it after power-up. | 14.7 uA |
| nanoharvest | the macro's ports | Top level: instances and the wire loads between blocks. | 20.1 uA in all (`iq`) |

## Trimming

Trim each part at 27 C with VRECT at 1.6 V from the tester and 100 uA on
VOUT (trim/procedure.py; each reading from a ramp of VRECT, never from a
DC solution):

1. Read VOUT at code 16.
2. Read the step of each of bits 0-3 by setting it on top of code 16, and
   the step of bit 4 by clearing it (code 0).
3. Predict VOUT(c) = VOUT(16) + sum of (b_i(c) - b_i(16)) s_i over the
   bits, where s_i is VOUT with bit i set less VOUT with it clear (for
   bit 4, VOUT(16) - VOUT(0)).
4. Choose the code whose prediction is nearest 1.20 V, the lower code on a
   tie. Readings and predictions are compared in whole nanovolts, so a tie
   stays a tie whatever the rounding of the sums.
5. Read VOUT there again to verify, and give the part its verdict.

The step is about 7.2 mV (0.6 %), and the reach is about 9 % up and 9.7 %
down from code 16 (row `trim_reach_up`, `trim_reach_down`).

`production_trim(measure, target=1.20, tolerance_pct=0.5)` runs the whole
step with your `measure(code)`, which returns VOUT in volts. It returns a
dict with the code, VOUT at code 16 (`vmid`), the steps, the prediction,
the verify reading (`verified`), its error in %, the verdict and its
reason. It prints nothing and takes seven readings a part, so a yield run
can call it as often as it needs. `trim(measure, target)` runs the same
readings and choice without a verdict.

| Verdict | When |
|---|---|
| pass | The verify reading is within 0.5 % of 1.20 V and within 1.8 mV of its prediction. If the code is 16 or one of the five codes of step 2, it is also within 0.5 mV of its first reading. |
| fail | The verify reading misses any of these. |
| refused | A reading lies outside 0.90-1.50 V, a bit moves VOUT by less than 1 mV, or no code is predicted within 0.5 % of 1.20 V (the part is beyond the trim's reach). |

A reading that is missing or not a number (None, NaN, a string), or a
measurement that fails, raises `TrimError` rather than giving a verdict.
The limits have these reasons:

| Limit | Value | Reason |
|---|---|---|
| Tolerance at the trim point | 0.5 % (6 mV) | In the whole run under Results, trimmed parts read at most 0.90 % from 1.20 V over VRECT 1.45-1.75 V and -20 to 85 C, so they moved at most 1.2 % from their reading at the trim point (0.90 % plus half a step). A part at 0.5 % keeps 0.3 % within the 2 % row. The tolerance is above half a step (0.3 %), so every part within the reach passes. |
| Verify against prediction | 1.8 mV | A quarter of a step. The bits add within a few tenths of a mV (the reaches up and down differ by the segment's curvature, about 0.2 mV at the farthest codes), and a reading repeats within 0.1 mV, so a larger miss means a misread step or a part that does not follow the prediction. |
| Verify against an earlier reading | 0.5 mV | Each reading is a window taken after VOUT has settled within 0.1 mV, so two readings of one code agree within 0.2 mV, and 0.5 mV leaves room. |
| Plausible reading | 0.90-1.50 V | A part within the reach reads 0.99-1.40 V at every code the procedure reads. Below 0.90 V the part has not started (VOUT near 0, or VREF under the instrument's 0.45 V). Above 1.50 V the reading is not in volts (1200 for 1.2 V) or the output is not regulated. |
| Least step of a bit | 1 mV | An unfused part read at code 0, or one the trim pins do not reach, reads the same at every code, so its steps are about zero. |

The trim bench prints the reason as a comment and `verdict_pass` (1 or 0)
as a figure, which the project's row `trim_verdict` requires to be 1 for
every sample. A failed or refused part still gets the sweep and the clamp
at its chosen code; a part refused before a code was chosen prints only
its verdict and what it read. The bench exits non-zero only when a
simulation fails.

`signoff sim signoff/nanoharvest.toml trim --corner tt --samples 2` on
commit d08414d (schematic blocks, extracted rectifier), 1.9 minutes:

| Sample | VOUT at code 16 | Code | Predicted | Verified | Verdict | Worst over supply and temperature |
|---|---|---|---|---|---|---|
| 1 | 1.22041 V (+1.70 %) | 13 | 1.19807 V | 1.19817 V (-0.15 %) | pass | 0.55 % |
| 2 | 1.21085 V (+0.90 %) | 15 | 1.20332 V | 1.20345 V (+0.29 %) | pass | 0.49 % |

The verify readings came within 0.09 and 0.12 mV of their predictions.
The verdict has not been run at ss_cold or ff_hot, nor on the row's 20
samples.

## Model

model/ holds a Verilog-A model of the macro, compiled with OpenVAF, one
module a block; model/nanoharvest.spice is its top level, with the
transistor top level's ports (the carrier is the rectifier card's available
power, so RFP and RFN are unused). The command bench `model`
(model/run_model.py) fits it at each corner from block benches on the
transistors (model/benches/, through the corner's header and netlist, the
extracted rectifier included) and then compares it with the transistor
chain.

| Module | Equations | Fitted from |
|---|---|---|
| nh_rectifier | I = isc(P) - g(P) VRECT, storage C_store; isc interpolated in log and g linearly in dBm between knots at -10, -6, -3, 0, +3, +6 and +10 dBm | `rect_iv`: the rectifier and its L-match with VRECT held at 0.8, 1.4 and 2.0 V, cycles 101-150; C_store from the first rise of an onset |
| nh_reference | VREF = ((vmid + bit steps) (1 + tc1 dT + tc2 dT^2) + kline (VRECT - 1.6)) h(t) s(t), h a logistic of (VRECT - vhead)/whead through a 0.1 us lag; s armed above vstart through a lag tarm, then the core's lag tstart; RDY = VRECT once a lag trdy has passed half of s | `supply` (a staircase of VRECT, three loads), `ref_code` (codes 16, 17, 18, 20, 24 and 0; -20, 27 and 85 C), `ref_ramp` (vstart: VREF half-started on a 400 us ramp), `onset_point` (the lags) |
| nh_ldo | target 2 VREF + kline (VRECT - 1.6) through a lag tsettle; pass current the soft minimum of gloop times the error and the PMOS limit in dropout (EKV: ispec, vtp, nslope); VOUT/rdiv + iq0 + giq (VRECT - 1.6) drawn, fading below VRECT 0.3 V | `supply` (120, 12 and 4 kOhm); tsettle from the onset |
| nh_limiter | fine clamp at kclamp VREF + rfine I once RDY is high; coarse clamp at min(vbase + nbase ln(I/1 mA) + u, vcoarse) + rcoarse I, where u grows as du/dt = (u + useed) (I/1 mA)^agrow / tgrow from power-up; at RDY the coarse level drops by vcut and climbs at khand; iq0 + giq (VRECT - 1.6) drawn, fading below VRECT 0.3 V | `clamp_fit` (0.5, 1 and 2 mA into the clamp), `onset_point` (0.5 and 2 mA from zero) |

Model benches (model/benches/), each run by the model bench in a folder of
its own; the transistor benches include the corner's header and netlist,
the model benches the fitted cards:

| Bench | What it runs | Prints |
|---|---|---|
| rect_iv | the rectifier and its L-match at `arf` (V peak, open circuit), VRECT held at 0.8, 1.4 and 2.0 V, S1 and S2 preset at their settled shares, 150 cycles | mean output current over cycles 101-150 at each VRECT |
| supply | bandgap, LDO and limiter from 1.6 V through 10 Ohm (1 us ramp, held 220 us for start-up and hand-over), then VRECT 1.75, 1.45, 1.3, 1.2, 1.1, 1.05 and 1.0 V, load `rl` | each level's VRECT, VOUT, VREF, RDY and each block's current over its last 4 us |
| ref_code | the bandgap alone from 1.6 V, codes 16, 17, 18, 20, 24 and 0 at the corner's temperature, then code 16 at -20, 27 and 85 C; 40 us each | VREF and RDY over 38-40 us |
| ref_ramp | bandgap, LDO and limiter, VRECT from zero to 1.6 V in 400 us, 100 uA | VRECT where VREF is half started |
| clamp_fit | the macro fed from zero by 0.5 mA, then 1 and 2 mA | VRECT, VOUT, VREF and RDY at the end of each level |
| onset_point | the macro (transistors or model) from zero, fed by `isrc`, 100 uA + 100 pF, 200 us | turn-on (VOUT first within 2 % of 1.20 V), RDY, VREF's half and 98 % times, VRECT's stall, crossings of 0.9-1.6 V, coarse level, its drop at RDY and the hand-over's half time |
| model_point | the model from zero at `pav` (dBm) and `rl`, 400 us | VOUT, VRECT and RDY over 390-400 us |
| chain_point | the transistor chain at `arf` and `rl`, preset by a feed `ipre` with VRECT hinted at `pvr` (the preset within `vtol` of it), `ncyc` cycles | the preset, and VOUT, VRECT and RDY for each block of 100 cycles |
| chain_hold | chain_point with VRECT held at `pvr` (`hold` 1) | as chain_point, and the mean current into the hold over the second half |

The comparison runs the model and the transistor chain at -3, 0 and +3 dBm
with 10, 100 and 300 uA (12 kOhm for 100 uA), the code chosen at typical.
A point the model puts at the clamp runs 300 cycles from one preset with
VRECT within 10 mV of the clamp's level. A point below the clamp with VOUT
in regulation runs with the carrier on and VRECT held, 200 cycles: at the
model's VRECT and 50 mV above, then, up to three times, where the line
through the last two mean currents into the hold crosses zero; VOUT is read
at the last, the transistors' own VRECT (a point that balances above the
clamp runs as a clamp point). The hold takes the ripple off VRECT; 4 mV
peak to peak at 1.83 GHz on a held VRECT moved VOUT by under 0.1 mV (ff_hot,
0 dBm, 300 uA). A point below
regulation runs from a preset feed that puts VOUT 10 mV above the model's
and one 10 mV below, 900 cycles, and again for 3000 if the two end more
than 4 mV apart; a point whose presets still disagree fails (the figure reads 1000 mV). The bench prints `vout_err_mv` (locked row `model`,
15 mV) and `turn_on_diff_us`, the larger difference of the turn-on times
(VOUT first within 2 % of 1.20 V) in onsets from a 1 mA and a 0.2 mA source
from zero (row `model_turn_on`, 2 us).

## Repository

    cells/      one block a file: rectifier, limiter, bandgap, bgr_opamp,
                bgr_startup, ldo, and the top level nanoharvest
    layout/     the rectifier's Magic script and its picture script
    benches/    ngspice decks, one per row family; fixtures; the L-match and
                its tuning script; the typical trim code and the run that chose it
    trim/       the production trim procedure and its ngspice instrument
    model/      the Verilog-A model, its fitting, its block benches and the
                model bench
    signoff/    the two configurations, the locked limits' copies, the pending list
    tests/      pytest cases; cases/ (own inputs); faults/ (planted bugs)
    doc/        datasheet, design notes, design review, run records, plots
