# Rectifier: ratings, layout and gate wiring

## Stage-3 NMOS above its rating (R9)
- **Seen.** Whole chain at +3 dBm (benches/stress.sp, schematic, commit
  a840b4c): the X3 nodes swing 0.2-0.5 V above the clamped VRECT while the
  stage-3 NMOS bodies sit at VSS. Largest terminal pair, drain to body:

  | Corner | +3 dBm before | +6 dBm before | +3 dBm after | +6 dBm after |
  |---|---|---|---|---|
  | tt | 2.173 V (X3N-VSS) | 2.219 V (X3N-VSS) | 1.850 V (VRECT-VSS) | 1.857 V (VRECT-VSS) |
  | ss_cold | 2.279 V (X3N-VSS) | 2.319 V (X3N-VSS) | 1.851 V (VRECT-VSS) | 1.858 V (VRECT-VSS) |
  | ff_hot | 2.051 V (X3P-VSS) | 2.103 V (X3P-VSS) | 1.841 V (VRECT-VSS) | 1.850 V (VRECT-VSS) |

  "After" is commit db49760 and later, with the drawn rectifier
  extracted (C only). The largest pair is now the storage caps and the
  deep n-well to substrate, at the clamp level.
- **Cause.** Bodies on VSS: with the stage-3 source near 1.25 V the drain
  reaches VRECT plus the swing's overshoot.
- **Fix.** The stage-2 and stage-3 NMOS sit in isolated p-wells over one
  deep n-well, each p-well on its stage's low node (S1, S2); the well's
  ring is VRECT. Every rectifier body is now on its device's source, which
  also takes the body effect off stages 2 and 3.
- **Row.** rectifier_stress (signoff/nanoharvest.toml): the chain bench
  as it stands (its fixture, presets and control block are included, not
  copied), at +3 and +6 dBm, every corner, at most 1.95 V. The +6 dBm
  preset current is from a rectifier-alone run with VRECT held at 1.85 V
  (extracted, cycles 201-300): 859 uA tt, 817 uA ss_cold, 893 uA ff_hot;
  at +3 dBm the same run gives 523, 488 and 551 uA, about 5 % under the
  chain bench's presets (547, 512, 579 uA), which were taken before the
  p-wells.

## The deep n-well's net invisible to LVS (R13)
- **Seen.** Magic extracts no device on a deep n-well, so a ring strapped
  to the wrong net would still match.
- **Fix.** The stage-3 PMOS columns are filled with n-well up to the ring,
  so the ring is those PMOS bodies' net (VRECT) and LVS checks it.
- **Shown by.** The layout fault tests/faults/dnw_ring_strap.patch (ring
  strap on S2 instead of VRECT): LVS finds VRECT and S2 joined.

## Static gate wiring, three attempts
The specification's wiring (NMOS gate on the stage's highest DC node, PMOS
gate on its lowest), with the product's bodies (each on its source) and
storage, at tt, 0 dBm, 10 kOhm, the tuned match, schematic. Each attempt
was run for 4000 cycles from a preset of 2.59 V (S1, S2 at 1/3 and 2/3),
from 1.2 V, and from zero; figures are the means of cycles 3901-4000, and
every slope over the last 100 cycles is under 0.002 V/us (settled).

| Attempt | Devices | From 2.59 V | From 1.2 V | From zero |
|---|---|---|---|---|
| 1 | product sizes, L 0.15 um | 0.629 V, 3.95 % | 0.647 V, 4.19 % | 0.043 V, 0.02 % |
| 2 | product widths, L 0.5 um | 0.137 V, 0.19 % | 0.099 V, 0.10 % | 0.099 V, 0.10 % |
| 3 | twice the widths, NMOS L 1 um, PMOS L 0.35 um | 0.739 V, 5.46 % | 0.739 V, 5.46 % | 0.084 V, 0.07 % |

Best: 5.5 % (attempt 3), against 15 % for the pce row. In every settled
state a stage's inner node sits below VSS (S1 down to -0.6 V) or a stage
gives nothing: with a gate held at a DC level, a stage conducts only while
its own node swings past that level by a threshold, the stage voltage biases
the lvt NMOS on in reverse, and the three stages cannot share the voltage.
The earlier note's "VRECT 0.75-1.17 V" came from a 300-cycle run that was
still falling. The product keeps the cross-coupled gates (pending row
rectifier_gate_wiring).

## Layout
- layout/rectifier.tcl, one Magic script from the kit's generators; `make
  layout` writes build/layout/rectifier.gds in about half a second. About
  203 x 188 um (38 244 um2). Devices in two rows on the RF axis (row A in
  the deep n-well: stage-3 and stage-2 NMOS and stage-3 PMOS; row B on the
  substrate), the N half-cells the mirror images of the P ones; ten m2 buses
  between the rows, each device terminal reaching its bus by one m3 riser.
  Coupling caps (w 28 l 58) above with their bottom plates on RFP and RFN,
  S1 and S2 storage (w 60 l 27) beside the rows, VRECT storage (4 x w 43
  l 86) below, storage bottom plates on VSS. `make layout-plot` draws
  doc/plots/rectifier_layout.png.
- **Seen (first DRC).** Magic's via.5a on every via1 whose m1 was the
  0.23 um finger strip or bar, and m1.2 between the end strip and the gate
  bar. **Fix.** 0.03 um of m1 around each via1 on the side the strip or bar
  does not reach; the gate bars moved 0.05 um out. **Seen.** difftap.3
  between the deep n-well's tap ring and the stage-3 PMOS guard ring.
  **Fix.** well 0.5 um wider.
- DRC (KLayout deck and Magic full) and LVS are clean; `signoff run
  signoff/rectifier.toml --only drc,lvs` takes about 16 s, extraction 4 s.
- The schematic's caps took the drawn shapes (same areas within 1.5 %) and
  lost the estimated wire loads.

## PCE and Rin, drawn and extracted
pce bench, 0 dBm, 10 kOhm:

| Corner | PCE extracted | PCE schematic | Rin extracted | Rin schematic |
|---|---|---|---|---|
| tt | 64.17 % | 65.77 % | 937 Ohm | 915 Ohm |
| ss_cold | 62.84 % | 62.26 % | 1014 Ohm | 1006 Ohm |
| ff_hot | 55.88 % | 59.74 % | 901 Ohm | 878 Ohm |

Rin moves 2.4 % at tt, under the 10 % that would call for retuning the
L-match, so it stays as tuned. The extracted pce run takes about 60 s a
corner (the flat netlist has every finger and 63 wiring capacitors),
against about 1.5 s on the schematic.

## Runs and times (extracted rectifier)
- `signoff run signoff/rectifier.toml` (commit after db49760, with the
  fault): SIGNOFF PASS, about 70 s: DRC 20 s, LVS 4 s, pex 4 s, the pce
  row 37 s (three corners side by side), the fault 3 s.
- chain at tt: 38 s (met: 0.42 %, VRECT highest 1.850 V); onset_dc at tt:
  12 s (met: peak 1.684 V, 0.22 %). stress, both powers side by side: 47 s
  tt, 45 s ss_cold, 43 s ff_hot; its chain figures at +3 dBm: VOUT error
  0.42 % tt, 0.30 % ss_cold, 0.99 % ff_hot, VRECT highest 1.841-1.851 V.
