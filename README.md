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
                                                  │ loop +  │  │ + 5-bit trim│  │ Miller  │    outside)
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

@@RESULTS@@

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
`make brownout`, `make minutes`, `make tune-lmatch`.

## Tools this project needs

- `signoff`, the sign-off command installed on the machine. It builds
  nothing: it runs every bench at every corner, checks the drawn rectifier's
  DRC and LVS, simulates its extracted netlist, applies the planted faults
  and judges the locked limits. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
  on the pending list.
- Magic (the layout script), ngspice with libngspice (the trim procedure
  drives it through ctypes), the sky130A kit under `$PDK_ROOT`, Python 3.11
  (pytest is installed by `.ci/run` into build/venv), make and patch.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFP, RFN | in | differential carrier from the off-macro L-match |
| VRECT | inout | rectified node and the macro's only supply, 1.45-1.85 V in operation; pinned out for test |
| VOUT | out | regulated 1.20 V rail, 0-300 uA; its 100 pF sits outside |
| TRIM4..TRIM0 | in | trim code from the external fuse bank at VOUT levels; 16 is mid; a low or unpowered pin reads 0 (code 0, the lowest VREF) |
| VSS | - | ground and substrate |

## Blocks

| Block | Ports | What it does | Current at tt, 1.6 V |
|---|---|---|---|
| rectifier | RFP RFN VRECT VSS | Three differential SVC stages (VSS to S1, S1 to S2, S2 to VRECT). Each half-cell has a 3.2 pF MIM coupling capacitor, an nfet_01v8_lvt to the stage's low node and a pfet_01v8 to its high node; both gates ride on the opposite half-cell's node. The NMOS of stages 2 and 3 sit in isolated p-wells on their stage's low node, over a deep n-well on VRECT. Storage: 3.2 pF on S1 and S2, 29.6 pF on VRECT. | none (reverse leakage only) |
| limiter | VRECT VREF IB RDY VSS | Fine loop with RDY high: VRECT = VREF (25 + 12)/12 = 1.850 V, a 37-unit res_high_po divider into a PMOS-input five-transistor OTA driving an nfet_01v8 shunt (W 200, L 0.5) through an RDY switch, an 8.4 pF lead across the upper string and 2 pF Miller capacitance from the shunt gate to VRECT. Coarse clamp with RDY low: a two-element diode stack mirrored x5 onto the shunt gate against a sink, 1.47 V (ff_hot) to 1.83 V (ss_cold). Hand-over: at RDY the OTA takes the shunt gate and the sink is cut; RG rises at about 13 mV/us and puts the stack's third element back. | 2.5 uA below the clamp |
| bandgap | VRECT VREF IB_LDO IB_LIM RDY TRIM4..0 VSS | Current-mode core, pnp_05v5 1:8 in a 3 x 3 array: I = VBE1/R2 + VT ln 8/R1, VREF = I R3(code), R2/R1 = 42/4. One res_high_po unit (0.69 x 60 um, 28.8 kOhm) for R1 = 4, R2 = 42, R3 = 18.5 units plus trim. Trim segment at R3's ground end, binary segments of a unit/8, step 0.61 % at code 16, nodes below 0.12 V, each shorted by an NMOS transmission gate (w 48) driven from VRECT through level shifters with 50 nA pull-downs. IB_LDO sinks 1.0 uA, IB_LIM 0.5 uA. | core 3 x 1 uA, bias 2 uA (op-amp and start-up apart) |
| bgr_opamp | INP INN OUT VDD VSS IB | Two-stage Miller op-amp: lvt NMOS pair on 0.25 uA, PMOS common source into an 18-unit resistor, GBW = gm1/CC about 0.6 MHz; a bias-free trickle of about 80 nA keeps a tail while the core is off. | 1.5 uA |
| bgr_startup | VDD VB VC NB VA PG RDY VSS | Kicks node A with about 1 uA until V(R1) = VB - VC exceeds a PTAT threshold (the PNP branch conducts). RDY rises a delay later: 1 pF charged by a 56 nA copy of the core current, about 14 us; any loss of V(R1) empties it and drops RDY at once. | 0.6 uA |
| ldo | VRECT VREF VOUT IB VSS | VOUT = 2 VREF: folded-cascode error amplifier (lvt PMOS pair W/L 10/1), pfet_01v8 pass W 100 L 0.35, 4 x 50 kOhm divider (5.9 uA, the pass device's least current), 7.2 pF Miller capacitor from the pass gate to VOUT. | 11.4 uA |
| nanoharvest | the macro's ports | Top level: instances and the wire loads between blocks. | 20.1 uA in all (`iq`) |

## Repository

    cells/      one block a file: rectifier, limiter, bandgap, bgr_opamp,
                bgr_startup, ldo, and the top level nanoharvest
    layout/     the rectifier's Magic script and its picture script
    benches/    ngspice decks, one per row family; fixtures; the L-match and
                its tuning script; the typical trim code and the run that chose it
    trim/       the production trim procedure and its ngspice instrument
    signoff/    the two configurations, the locked limits' copies, the pending list
    tests/      pytest cases; cases/ (own inputs); faults/ (planted bugs)
    doc/        datasheet, design notes, design review, run records, plots
