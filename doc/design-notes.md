# Design notes: failures met, with cause and fix

Each entry names the block, what was seen, its cause and the fix. Figures are
from the schematic (ngspice, SKY130 models) unless stated.

## LDO and limiter

- **Loop probe coupled through a shared supply (ldo_loop, first cut).** The
  two copies of the Tian probe's circuit shared one 1 Ohm supply, so the 1 A
  current injection leaked into the voltage-injection copy and showed a false
  30 degree margin. Fix: each copy has its own supply.
- **Coarse clamp never tripped (limiter).** The second pfet of the diode stack
  had its gate tied to its source (VSG = 0); a DC run put VRECT at 14.7 V.
  Fix: gate tied to drain.
- **Coarse clamp relaxation oscillation (limiter).** The first coarse clamp
  had a two-stage gain path with three high-impedance nodes; with RDY low it
  swung VRECT between 0 and 1.93 V. Fix: one high-impedance node (a mirror
  into the shunt gate) and a 1 pF Miller capacitor from the shunt gate to
  VRECT that serves both the fine and the coarse loop.
- **Clamp level wrong and load dependent (limiter).** The shunt-gate
  pull-down was a long nfet gated by VRECT, working in triode: the clamp sat
  at 2.02-2.31 V and moved 120 mV from 10 uA to 2 mA. Fix: an RDY-gated
  current source into an nfet mirror kept in saturation, and a resized stack:
  1.39-1.82 V over the corners with RDY low, within 7 mV from 10 uA to 2 mA.
- **Model stop at ss (limiter).** pfet_01v8 at W = 0.42, L = 20 stops the
  simulation at ss (the model's Pclm parameter goes negative). Fix: L = 10.
- **Overshoot at the RDY hand-over (limiter).** When RDY rose with a 2 mA
  stiff feed, VRECT overshot to 2.00 V at tt: the fine loop was too slow
  (0.5 uA tail, 2 pF Miller). Fix: 1 uA tail and a single 1 pF Miller
  capacitor; the peak now equals the final level, 1.862 V.
- **Supply rejection short of the stretch goal (ldo).** See "Supply
  rejection of the whole macro" below.

## Rectifier

- **Static gate bias did not pump (first wiring).** With each NMOS gate on
  its stage's highest DC node and each PMOS gate on its lowest, a stage
  conducts only while its own node swings past that level by a threshold,
  the stage voltage biases the lvt NMOS on in reverse, and the three stages
  cannot share the voltage: in every settled state one inner node sits below
  VSS (S1 down to -0.6 V) or a stage gives nothing. Three attempts, each run
  4000 cycles at tt, 0 dBm, 10 kOhm with the tuned match (schematic; every
  end slope under 0.002 V/us), from presets of 2.59 V and 1.2 V and from
  zero:

  | Attempt | Devices | From 2.59 V | From 1.2 V | From zero |
  |---|---|---|---|---|
  | 1 | product sizes, L 0.15 um | 0.629 V, 3.95 % | 0.647 V, 4.19 % | 0.043 V, 0.02 % |
  | 2 | product widths, L 0.5 um | 0.137 V, 0.19 % | 0.099 V, 0.10 % | 0.099 V, 0.10 % |
  | 3 | twice the widths, NMOS L 1 um, PMOS L 0.35 um | 0.739 V, 5.46 % | 0.739 V, 5.46 % | 0.084 V, 0.07 % |

  The best, 5.5 %, is a third of the pce row's 15 %. An earlier figure of
  VRECT 0.75-1.17 V came from a 300-cycle run that was still falling. Fix:
  the differential drive of the differential SVC rectifier (De Gannes'
  thesis, chapter 2): each gate on the opposite half-cell's node, resting at
  the stage's mid level and swinging in antiphase, so each device is driven
  hard forward and cut off hard in reverse. This departs from the
  specification's gate wiring and is listed in signoff/pending.
- **Stage-3 NMOS above its rating (R9).** In the whole chain at +3 dBm the
  X3 nodes swing 0.2-0.5 V above the clamped VRECT while the stage-3 NMOS
  bodies sat at VSS: drain to body 2.17 V (tt), 2.28 V (ss_cold), 2.05 V
  (ff_hot), and 2.10-2.32 V at +6 dBm (stress bench, schematic, commit
  a840b4c). Fix: the stage-2 and stage-3 NMOS sit in isolated p-wells over
  one deep n-well on VRECT, each p-well on its stage's low node, which also
  removes their body effect. With the drawn rectifier extracted the largest
  pair is 1.841-1.851 V at +3 dBm and 1.850-1.858 V at +6 dBm, the storage
  and the deep n-well against the substrate at the clamp level (row
  `rectifier_stress`).
- **Deep n-well's net invisible to LVS (R13).** Magic extracts no device on
  a deep n-well, so a ring strapped to the wrong net would still match. The
  first fix made the ring the stage-3 PMOS n-well (body VRECT), so that LVS
  checked it.
- **A thyristor path through the deep n-well (design review N2).** That
  ring's PMOS p+ drains at X3 swing 0.2-0.5 V above VRECT on every carrier
  peak (a p+/n-well junction conducts from about 0.4 V at 85 C), and with
  the isolated p-wells at S1 and S2 and their NMOS n+ in the same deep
  n-well this is a p+/n-well/p-well/n+ path that neither the models nor a
  C-only extraction show. Fix: the stage-3 PMOS sit in a row of their own,
  each in its own n-well on VRECT inside a p+ substrate ring on VSS, 4.6 um
  from the deep n-well, which keeps the kit's n+ tap ring on VRECT. The
  ring is then no device's body, so `make dnw-net` (run before signoff)
  reads the deep n-well's net from Magic's extraction and fails unless it
  is VRECT alone; the layout fault `dnw_ring_strap.patch` (ring on S2)
  passes DRC and LVS and fails that check. The longer X3 wiring costs
  0.25-0.30 points of PCE.
- **Width over the plan's 200 um (design review N6).** The S1 and S2
  storage (60 x 27 um) set a width of 203 um. Fix: 57 x 28.4 um, same area
  within 0.07 %; the layout is 197.3 x 196.2 um.
- **First DRC of the drawn rectifier.** Magic's via.5a on every via1 whose
  metal 1 was a 0.23 um finger strip or bar, m1.2 between the end strip and
  the gate bar, and difftap.3 between the deep n-well's tap ring and the
  stage-3 PMOS guard ring. Fix: 0.03 um of metal 1 around each via1 on the
  open side, gate bars 0.05 um out, the well 0.5 um wider.
- **Presets after extraction (chain, stress, pce).** The extracted
  rectifier gives 523, 488 and 551 uA at the clamp (tt, ss_cold, ff_hot),
  about 5 % under the chain's presets, which were taken before the p-wells,
  and S1, S2 settle at 0.346 and 0.684 of VRECT. The rows were met either
  way; the presets now use the extracted figures (chain at tt 0.13 %, VRECT
  slope -0.0005 V/us).
- **PCE of 126 % (pce bench, first cut).** ngspice node names ignore case, so
  the source node `sp` and the L-match port `SP` were one node and the 25 Ohm
  source resistance was shorted. Fix: the open-circuit nodes are OCP and OCN.
- **A parameter named `ln` (scratch deck).** It collides with ngspice's log
  function. Fix: renamed.

## Bandgap, op-amp and start-up

- **Op-amp unstable inside the core (bgr_opamp, first cut).** The second
  stage's sink was mirrored from the op-amp's bias, which itself comes from
  the gate bus the op-amp drives: a local positive loop of gain about 1, and
  a phase margin of -33 degrees. Fix: a resistor load for the second stage
  (79 degrees at tt).
- **Start-up kick relaxation oscillation (bgr_startup, first cut).** A hard
  NMOS kick on the mirror gates fought the op-amp's wind-up at about 5 MHz,
  with VREF between 0.9 and 1.0 V. Fix: the kick is a current into node A, so
  the loop stays in control while it is on.
- **Operating point fails at ss_cold (bandgap).** nfet_01v8 at w = 0.42,
  l = 20 fails the operating point there. Fix: w = 0.5.
- **Lengths over 20 um do not load.** The kit's models stop at l = 20, so
  30 and 40 um devices failed. Fix: series stacks of shorter devices.
- **VREF slow to settle (bandgap).** With a 1 pF filter on VREF it settled
  within 2 % in 5.22 us at tt. Fix: 0.5 pF, 3.73 us at tt.
- **Start-up kick held half on in the cold (bgr_startup; trim row).** The
  trim bench missed by up to 11.2 % (ss_cold sample 17): at -20 C and VRECT
  1.75 V VOUT rose 4-9 %. The comparator's bias-free keeper grows with VRECT
  and in the cold while its tail (a copy of the PTAT core current) shrinks;
  the keeper beat the pair and held D mid-rail, K half on, and the kick's
  current into node A offset the core. A tail of 0.3 uA still let one sample
  in 20 through (3.9 % at tt). Fix: a 0.6 uA tail; the trim row is met at
  every corner (worst 1.20 %, ss_cold, run of the whole configuration).
- **Core left off with the kick on (bgr_startup, bgr_opamp; row
  startup_offset).** With +3 mV of op-amp offset at ss_cold, -20 C, the
  bench's started reference, knocked off its preset, stayed off for 40 us:
  the 0.3 uA kick lifted VA only to 0.25 V, where the op-amp's lvt pair does
  not conduct, the op-amp had no tail (its bias comes from the core) and its
  output stage held the gate bus at VDD - 0.61 V. Fix: a kick of about 1 uA
  (l=5 for l=20), which takes VA to a conducting VBE, and a bias-free trickle
  of about 80 nA into the op-amp's bias diode, so the pair has a tail while
  the core is off. The row is met at every corner.
- **Onset stalled with a weak source (limiter; row onset_reach).** With the
  rectifier's output as a 0.2 mA source at ss_cold, VRECT sat at 0.89-1.15 V
  for 50 us and never started the reference: at onset the Miller capacitor
  lifted the shunt gate with VRECT, and the gate's pull-down (a regular pfet
  at VSG = VRECT) gave only nA at 0.9 V in the cold, so the shunt ate the
  source. Fix: the pull-down's pfet is lvt and longer (l=16). VOUT now
  reaches regulation at every corner from both sources; the RDY-low clamp
  moved to 1.47-1.83 V (it was 1.39-1.82 V).

- **RDY high for 0.2 us at the start of a fast ramp (bgr_startup).** At
  ff_hot, 1 us ramp, RDY followed VRECT up to 0.435 V at 0.44 us: the ready
  buffer's first inverter (l=2, weak) could not yet lift its output RN, so
  the output pfet saw a low gate. Widening the output nfet made it worse
  (0.61 V: more load on RN). 50 fF from RN to VDD cut it to 0.16 V, but
  couples every fast rise of VRECT into RN, which is low while RDY is high.
  Fix: 100 fF from RDY to VSS instead; RDY now stays below 0.22 V during the
  ramp at every corner (first 3 us of a 1 us ramp to 1.6 V).
- **Spread before trim too wide for the trim's reach (bandgap; trim row).**
  After a device was added to the start-up, the fixed-seed mismatch draws
  fell differently and one sample at ss_cold read -10.1 % before trim, past
  the 9.05 % reach up: trim row 2.61 %. The spread (sigma 3.0-3.4 % over
  the 20 samples) came mostly from the core's PMOS mirror units, w=2 l=8 at
  1 uA, in weak inversion where current mismatch is largest. Fix: units of
  w=4 l=16 (same W/L, so the same VSG and headroom; bias copies scaled
  alike): sigma 2.25 % (tt), 2.4 % (ss_cold), worst trimmed sample 1.52 %;
  the bandgap loop's phase margin fell from 72-77 to 57-64 degrees, and the
  trim code chosen at typical stayed 16.

## Start-up at ff_hot and the onset peak (four attempts)

The `startup` row missed at ff_hot only (13.9 us against 10 us in the whole
run before these attempts; 12.9 us after the start-up and limiter changes
above). At ff_hot the RDY-low coarse clamp sits below the bench's 1.6 V, so
VRECT waited at the clamp until RDY (about 10 us), then rose about 0.19 V in
1 us as the limiter let go. The reference follows such a rise: VREF gained
56 mV (the op-amp's second stage, a resistor to VSS, holds the mirror gate
bus to ground, so every mirror's VSG grows with VRECT until the loop,
crossing near 0.25 MHz, catches up), and VOUT = 2 VREF overshot to 1.34 V.
The same coupling, VREF moving with VRECT while the limiter regulates VRECT
to 3.08 VREF, made the hand-over ring in the project's `onset_peak` row
(VRECT to 2.07 V at ff_hot and 1.97 V at tt, against 1.95 V).

1. One-stage OTA driving the gate bus (bgr_opamp). VREF's overshoot fell to
   7 mV, but the LDO's own line step then lifted VOUT to 1.285 V (settling
   11.8 us), the loop gain fell to 38 dB, the core needed a pull on the
   gate bus to start, and the ss_cold start-up run stopped with a time step
   too small. Reverted.
2. Second stage into a current sink fed from a bias-free chain, so that the
   gate bus follows VDD. The sink's own current grows with VDD and pulled
   the gate bus down as VRECT rose: VREF gained 28 % during onset at ff_hot,
   `startup` 16.1 us. Reverted.
3. A 10 pF capacitor from the gate bus to VRECT (with a 1 pF one the
   overshoot only fell from 1.337 to 1.328 V), and a 3x Miller capacitor to
   win back the phase margin (31 to 54 degrees): `startup` 22.4 us, onset
   peaks 2.17 V (tt) and 2.60 V (ff_hot). Reverted.
4. Kept: no step at the hand-over (limiter). At RDY the fine loop is
   connected at once, but the coarse stack's bypass is released slowly: its
   gate RG is charged by ~13 nA into 1 pF and emptied at once when RDY
   falls, so the clamp level climbs to the fine level at about 0.01 V/us.
   Onset peaks 1.68-1.84 V at every corner; `startup` met at every corner
   (the whole run is in the README). The hand-over rate was set by a 200 us
   run at ff_hot with the 1.6 V, 10 Ohm supply: with the charge at 26 nA
   VOUT rose 2.06 % above its final value during the hand-over (outside the
   2 % band of the `startup` row, which the bench's first 30 us window did
   not see), at 13 nA 1.05 %.

What it costs, and what is still open:
- The hand-over now ends 50-100 us after RDY. The start-up benches' started
  references run 150 us and the ramp run of `startup` 100 us, so that the
  final value and the band hold after it; the chain's preset sets RG near
  VRECT (its DC solution failed at tt and ss_cold without it); the trim
  instrument's first level lasts 150 us, not 20 us: with the 10 Ohm tester
  supply at 1.6 V above the ff clamp, the clamp otherwise still sank current
  at the first reading and the trim row missed (3.7 % at ff_hot).
- At ss_cold the coarse level falls at RDY before it climbs (1.83 to
  1.71 V, onset with a 0.55 mA source): the RDY-low sink on the shunt gate,
  since its pfet became lvt, is stronger there than the OTA's 1 uA that
  takes over. VOUT is not disturbed (1.199-1.203 V) and no row fails; the
  RF onset at ss_cold showed VRECT at 1.72 V at 120 us for the same reason.
  Open; a larger OTA tail or a weaker sink would remove the dip.
- VOUT still follows a VRECT ramp: about 25 mV for 0.02 V/us, from the
  LDO's supply rejection at low frequency (21-23 dB at 10 kHz, the
  `psrr_stretch` row). The slow hand-over keeps this within 1.05 % at
  ff_hot; the rejection itself is on the pending list.

## Chain presets and benches

- **RDY preset at mid-rail (chain).** The DC solution left the start-up's
  comparator output D at 0.689 V, a balance point between its two states,
  with RDY undecided. Fix: the chain presets D (0.24 V, its released level
  after a ramp) and the ready-delay capacitor (at the clamp level) by .ic.
- **D preset at 0 V (chain).** With D forced to 0 the solution swung D to
  1.08 V at t = 0+. Fix: preset 0.24 V, the level it takes after a ramp.
- **Chain preset not a DC solution at ss_cold (chain).** After the start-up
  comparator's tail grew to 0.6 uA, the chain's operating point failed at
  ss_cold (gmin and source stepping) and ngspice fell back to a transient
  operating point that left RDY low: the row was still met (0.67 %), with
  VRECT on the coarse clamp instead of the fine loop. Cause: the ready-delay
  capacitor preset at the clamp level, above VRECT at that corner. Fix: CD
  preset at 0.9 of the clamp level, core hints by .nodeset, and the bench
  now reports 100 % whenever the preset has RDY low or VREF off 0.55-0.65 V
  (ss_cold: 0.023 %, RDY high). The limiter's hand-over node RG, added
  later, made the solution fail again at ss_cold with RG preset at 0.95 of
  the clamp level (found by that check, and noted by signoff as a transient
  fallback); preset at the clamp level it solved at the three corners, but
  not at the crossed corner ss_cold with R and C low. Fix: the bench tries
  RG presets of 1, 0.97, 0.93, 0.9 and 0.85 of the clamp level, each by a
  2 ps run, and runs the chain from the first whose solution is the
  regulating state (1 at the three corners, 0.97 at that crossing); if none
  is, it reports 100 %.
- **No preset at ss_cold with R and C low (make crossings).** The 2 ps run
  at RG 0.97 passed the test (RDY high, VREF 0.599 V), but with VRECT at
  1.73 V, the coarse stack's bypass still on, and the full run's own
  operating point then came out with RDY low: 100 %. At RG 1.05 of the
  level the solution was the regulating one (VRECT 1.849 V). Fix: the test
  also wants VRECT within 30 mV of the clamp's level, and 1.05 is the last
  try; the bench took RG 0.85 there and met the row (0.075 %), and the
  three corners' figures are unchanged.
- **Control-language scoping (start-up benches).** Vectors made by `meas`
  or `let` live in their run's plot and vanish after the next `tran`; a `>`
  inside `let` is taken as output redirection. Fix: values carried across
  runs in `set` variables, comparisons written with `gt`, `lt` and `and`.

- **The onset stress run at ss_cold, +3 dBm was voided (make
  onset-stress, commit 9ad4f4f).** RDY now rises at about 31 us there,
  after the bench's 30 us window, and the deck's measure of RDY's time
  failed, which voids the run, although its stress figure (1.832 V) was
  read. Fix: RDY's time reads -1 when RDY stays low in the window, as in
  the startup bench. The case was not rerun.

## Supply rejection of the whole macro

- **The bench used an ideal reference and bias (psrr, R10).** It drove the
  LDO alone with VREF from a source, read 21-23 dB at 10 kHz and hid the
  reference's path. Fix: `psrr` drives the whole macro's VRECT (rectifier
  idle, bandgap, limiter, LDO, 100 pF, 100 uA) and prints no figure unless
  the operating point is the started one. The first cut then read 18.3 /
  15.9 / 20.1 dB at 10 kHz (tt / ss_cold / ff_hot), about 0 dB from 100 kHz
  to 1 MHz, and 32.2 / 29.2 / 34.0 dB from VRECT to VREF at 10 kHz.
- **Three attempts at 40 dB at 10 kHz.** Each path needs 47 dB (R15).
  1. Cascode compensation in the LDO: the capacitor runs from VOUT into the
     folding node, not onto the pass gate. At 7.2 pF the LDO alone read
     42-53 dB but `startup` missed at ss_cold (11.6 us); at 3.6 pF
     `startup` 5.7 / 6.4 / 5.3 us, `ldo_pm` about 93 deg, the macro
     26.0 / 22.8 / 27.8 dB. Kept at first, then reverted (see "The
     limiter's and LDO's changes together" below).
  2. The bandgap op-amp's output as a current into a diode of the mirror
     unit, so the gate bus follows VRECT: the macro 38.5 / 35.2 / 38.5 dB,
     but `startup` 31.1 us at tt (the output rests at VRECT with no current
     and the 0.25 uA tail slews 5 pF). Reverted.
  3. The same with 2 pF: 40.0 / 37.3 / 39.3 dB, but `bgr_pm` 42.8 / 45.9 /
     41.7 deg and `startup` 19.2 us. Reverted.
  The stretch row stays missed (15.9 dB at ss_cold with the first cut's
  LDO) and is pending.

## Line regulation and the trim staircase

- **Trimmed parts read 38-54 mV/V at ss_cold (R11).** Cause: settling.
  A 0.15 V step of VRECT in 1 us lifts VOUT by about 0.1 V, and VOUT takes
  20-40 us to return; the 10 us levels read it on the way. Fix: the first
  level lasts 220 us (the hand-over still climbed at 150 us at code 0,
  ss_cold, 5.2 mV off), later levels 50 us; every window prints VOUT's
  slope (under 0.1 uV/us).
- **Settled, 7.2-11.5 mV/V remain, against a 3 mV/V budget (R15).** It is
  the reference's: the op-amp's second stage drives a resistor to VSS, so
  the gate bus follows VRECT only through a change at the input, and the
  first stage's bias-free trickle grows with VRECT. Three attempts:
  1. The op-amp's output as a current into a mirror diode (as in the
     supply-rejection attempt 2): DC line -0.6 / -0.05 / +1.8 mV/V, but
     `startup` 11.8 us at tt with 5 pF to VSS, 75.5 us with it to VDD.
  2. Compensation split between VDD and VSS: `startup` 4.9 / 7.5 / 3.6 us,
     but the rejection at 10 kHz fell to 17.3-19.9 dB.
  3. Compensation to VDD with a trickle-gated pull on its node, plus an
     LDO tail kept in saturation at 1.45 V (bias and tail W/L 8/4, pair
     W/L 20/1 with its bulk on the tail; the saturated tail had carried
     9.3 mV/V in one ss_cold sample): trimmed 1.4-2.6 mV/V at every
     corner, rejection 42.1 / 39.0 / 43.8 dB at 10 kHz. Not kept: `chain`
     at ss_cold settled in a second operating point (VREF 1.19 V, VOUT
     2.38 V, VRECT 2.53 V) for all 300 cycles, and `onset_peak` at ss_cold
     read 1.9466 V (first cut 1.854 V) as the start aid overshot. The LDO
     change alone also moved `onset_peak` at ss_cold to 1.981 V.
  The first cut's op-amp and LDO stay; `line_regulation` is pending with
  these figures. The next step is a start aid that brings the second stage
  to its level without overshoot, checked against the chain's preset.

## Clamp under mismatch

- **Switching a trimmed part from the tester to a current feed knocked the
  reference out (trim bench, ss_cold).** VRECT jumped 0.25 V in under 1 us,
  RDY fell and the limiter went back to its coarse clamp. Fix: the 1 mA and
  2 mA feeds start the macro from zero, as the rectifier does.
- **The clamp rings after a 1 to 2 mA step (limiter).** A 225 kHz ring with
  its first peak at 1.91-1.954 V at ff_hot (trim bench's
  `vrect_clamp_step_peak_v`, two samples). Cause and fix under "Loop
  fixtures" below.

- **A feed step peaks above 1.95 V in some samples (clamp_step_peak,
  open).** In the CI run of commit 0416502 the settled clamp spread with a
  standard deviation of 32-35 mV at each corner (mean 1.852-1.854 V, 20
  samples), and a 1 to 2 mA step in 100 ns overshot it by 56-64 mV on
  average, so the highest samples peaked at 2.00-2.01 V. A clamp at
  3.08 VREF puts 11 mV at the OTA's input for each 33 mV. Attempt 1 (not
  kept): the OTA's pair (lvt W/L 4/1 to 12/3) and its mirror (1/2 to 3/6)
  at nine times their area, the same W/L so the same headroom. At tt
  (trim bench, 20 samples, dev run) the spread fell to 22.5 mV (so the
  OTA is not the only source; the LDO's offset moves the trimmed VREF, and
  the divider's units their ratio), the mean overshoot rose to 66 mV, the
  highest peak fell from 2.007 to 1.977 V; `lim_pm` read 74.7 / 73.0 deg
  and `lim_step_damping` 0.456 / 0.485 at tt / ss_cold (78.9 / 76.2 deg
  and 0.474 / 0.507 before), less damping where the crossings already
  miss. Not kept, and the records outside CI stand on the present limiter.
  Attempt 2 (not kept yet): the same OTA with its tail doubled to 2 uA
  (four units of the IB diode). Dev runs of the trim bench, 20 samples a
  corner: spread 20.5 / 20.9 / 19.3 mV, settled clamp at most 1.889 V,
  step peak at most 1.947 / 1.939 / 1.942 V at tt / ss_cold / ff_hot,
  trim row 0.90 % worst and 60 of 60 passing the verdict. Without
  mismatch: `lim_pm` 63.5 / 62.1 / 70.1 deg, `lim_step_damping` 0.474 at
  worst, `startup` 7.65 / 9.92 / 6.81 us, `iq` 21.1 uA, `onset_peak`
  1.850 V, and `onset_hold` 1.98 / 4.05 / 1.60 % (4.14 / 5.57 / 1.96 %
  now: the OTA's larger sink takes more of the shunt gate at RDY). Not
  run with it: the chain, stress, psrr, the model bench, the faults and
  the crossings, and every record outside CI (carrier onset, slow rises,
  the model's records, yield, the datasheet's curves), which stand on the
  present limiter. At the crossings (make crossings' benches lim_loop,
  onset_dc, startup, iq and chain, dev run) it is worse where they
  already miss: `startup` 23.6 us at ss_hot_145 (10.26 now) and 10.04 us
  at ff_hot_rchigh, `lim_step_damping` 0.253 and 0.288 at ss_cold_rclow
  and ff_cold_175 (0.30 and 0.34 now); better for `iq` at ss_hot_145
  (47.8 uA, against 3732) and `onset_hold` (6.22 % at worst, against
  7.42); and the chain at ss_cold_rclow took a preset at VRECT 1.768 V.
  So the tail's current needs the fine loop's compensation and the
  hand-over's pace looked at again with it.
  Attempt 3 (not kept): attempt 1's OTA with its 1 uA tail, and the
  divider's 37 units at four times their area (res_high_po 0.69 x 100 um
  in place of 0.35 x 50 um, the same ratio). At tt (trim bench, 20
  samples, dev run) the spread read 22.4 mV against attempt 1's 22.5, the
  highest peak 1.978 V: the divider is not a source of the spread. What
  is left after the OTA is still to be found; the LDO's offset, which
  moves the trimmed VREF, is the next suspect.

## Limiter hand-over

- **VOUT left its band at RDY (onset_dc).** VOUT reached its 2 % band a few
  us after power-up, then fell at RDY: 6.07 % (tt), 10.45 % (ss_cold),
  11.8 % at the ff, -20 C crossing (0.2 mA source). No row saw it, since
  `onset_reach` reads 45-50 us. Cause: at RDY the coarse sink on the shunt
  gate (1.09 uA at tt) was cut at once while the OTA, its pair not yet
  switched, sank only 0.58 uA (0.34 against 1.14 uA at ss_cold), so the
  coarse level fell 0.09-0.17 V within 1 us and VREF and VOUT followed.
  Attempts:
  1. The OTA switched in slowly by an nfet on RG, the coarse sink fading
     with RG: in band at every corner, but `startup` at ff_hot 51.9 us
     (VOUT +2.24 % as the OTA's sink came in against the stiff supply).
  2. The coarse sink fading with RG, the OTA joining at RDY: the sink
     stepped up at RDY (VRECT +80 mV in 0.5 us at ff_hot): 5.98 %.
  3. As 2, plus an lvt pfet (W/L 4/0.5, gate RG) that takes the OTA's tail
     while RG is low: 0.99 % at tt, but -2.23 % at ff_hot, where it let go
     only after the coarse sink had faded.
  Then: the same pfet at W/L 0.42/1, which lets go at RG 0.3-0.45 V while
  the coarse sink still carries most of its current, RG emptied by an
  inverter on RDY. Alone, `onset_hold` (new row, counted from the first time
  VOUT is within 1 %) read 0.99-1.43 % at the three corners, both sources.
  Not kept at first: see "The limiter's and LDO's changes together".
- **The loop benches found no started state with that hand-over
  (lim_loop, ss_cold).** With the hand-over back on the limiter with the
  2.9 pF lead, lim_loop at ss_cold read 0 at 100 uA, 1.5 mA and 2 mA: the
  printed state had RDY low, or RDY high with RG at 3 mV. Cause: Newton,
  gmin stepping and source stepping all failed there, and ngspice then
  takes the operating point from its default transient of 10 us, which
  leaves RG (charged at about 13 nA) near VSS and the coarse sink on.
  bgr_loop at ff_hot fell into the same state (loop gain 14.8 dB at DC).
  Fix: the loop benches and the psrr bench set the fallback to a 400 us
  power-up (`optran 1 1 1 50n 400u 0`; with 300 us RG stopped 3-8 mV short
  of VRECT) and their state checks require RG within 50 mV of VRECT.
  `optran 0 0 0 50n 400u 10u` (no Newton, supplies ramped in 10 us) gave
  VRECT 0.35-0.92 V with the shunt off and was not used. With the fix
  (three corners, no mismatch): lim_pm 80.8-93.9 deg, lim_step_damping 1
  at every current, lim_coarse_pm 59.4-84.7 deg, onset_hold 0.99 / 1.00 /
  1.52 %, the trim bench's 60 samples as before (trim 0.90 %, clamp
  1.9467 V, all passing the verdict), the model 1.15 mV at tt. The
  hand-over is kept.

## Loop fixtures

- **Loop benches biased from ideal sources (R12).** ldo_loop, lim_loop and
  bgr_loop took VREF and bias from sources, and the limiter's stand-in for
  the rectifier had no output resistance. Fix: every loop bench takes VREF,
  bias and RDY from a started bandgap on the same VRECT (hints toward the
  started state, then a check of it at each point and at each AC operating
  point; a point that is not started prints a margin of 0). The stand-in
  carries the rectifier's output resistance at the clamp, 25.5 kOhm (tt),
  29.0 kOhm (ss_cold), 12.1 kOhm (ff_hot): rectifier and L-match alone at
  +3 dBm, VRECT held at 1.80 and 1.90 V, schematic. ldo_pm moved from
  53.5-58.4 to 49.7-59.9 deg and bgr_pm stayed at 57.5-63.6 deg.
- **The limiter's fine loop rang with the real reference (lim_loop).** With
  the bandgap feeding VREF, VREF follows VRECT near the bandgap's own
  crossover (180-205 kHz) by about the divider ratio (0.324), so the tap's
  path and VREF's cancel there. Broken at the tap, the path through VREF
  alone is positive feedback, so the bench now breaks the loop at the
  shunt's gate, which every path passes. There the margin read 14.6 deg
  (tt), 27.9 (ss_cold), 14.2 (ff_hot) at 10 uA, and a step of the feed rang
  VRECT at 156-233 kHz with damping 0.02-0.25 at every current, also where
  the AC margin read 100 deg (lightly damped zeros of T where |T| stays
  above 1). A new row, `lim_step_damping`, judges the step (at least 0.42,
  the damping of a 45 deg margin). Attempts:
  1. An RC low-pass on VREF at the OTA, about 10 kHz, bypassed while RDY is
     low: margins 66-70 deg, but the bypass put 8 pF on VREF, `startup` at
     ss_cold 62.7 us.
  2. The same at about 50 kHz without a bypass: `startup` at ss_cold
     11.3-19.1 us, because VREF's 600 kOhm output resistance charges it.
  3. A lead capacitor from VRECT to the tap and a larger Miller capacitor.
     10.5 pF with 3 pF: `startup` at ss_cold 10.19 us (the Miller capacitor
     lifts the shunt's gate during the ramp); with 1 pF the damping missed
     at ff_hot.
  Fix: an 8.4 pF lead (zero about 15 kHz, pole about 46 kHz) and 2 pF of
  Miller capacitance: lim_pm 76-86 deg, damping 0.47-0.72 (limiter before
  the hand-over change below was merged). Later cut to 2.9 pF (Crossings).
- **The clamp's 225 kHz ring after a 1 to 2 mA step** is the same loop.

## RDY on slow rises

- **RDY rises below the reference's headroom (rdy_ramp, outside CI).** On
  rises of 1 ms and 10 ms RDY rises at VRECT 0.88-1.00 V (tt), 0.97-1.08 V
  (ss_cold) and 0.45-0.82 V (ff_hot), with VREF 0.03-0.57 V; at ss_cold
  (1 ms supply) and ff_hot (1 ms, 0.2 mA source) it rises twice, because
  below about 1 V the ready buffer's inverters do not hold RDY low. With the
  hand-over's RG the early RDY does little by itself, but at ff_hot with the
  0.2 mA source VOUT is 2.07-2.58 % off after the rise (14.8 % before the
  fine loop's compensation). Three bias-free supply detectors, each on its
  own bench:
  1. A diode stack behind a current limiter, mirrored against a regular
     pull-up: the flag rose at 0.32-0.94 V, since below 1 V the pull-up
     carries less than the mirror's leakage.
  2. An lvt pull-up against an nfet on VRECT over an nfet diode: firm hold
     from zero, but the sense never won (no switching at tt or ff_hot).
  3. An lvt pull-up against a stronger sense with switched hysteresis:
     clean single switching, but at 1.54 / 1.71 / 1.32 V (tt / ss_cold /
     ff_hot), outside the 1.2-1.35 V window.
  Not built; pending. The next attempt sets the threshold with a narrow
  pfet_01v8 and nfet_01v8 stack at about 10 nA, both near their
  zero-temperature point (0.985 / 1.025 / 0.901 V and 0.571 / 0.622 /
  0.512 V), fed from a bounded pull-up.

## Crossings

- **iq at ss, 85 C, 1.45 V read 3373 uA (make crossings).** The iq bench
  reads at 140-150 us; at that crossing RDY rises at about 20 us but the
  hand-over's RG climbs at about 7 mV/us, not 13, and reaches VRECT only
  after about 250 us, so the coarse clamp (1.50 V) still sinks the 1.6 V,
  10 Ohm feed's current. It is a clamp current, not a quiescent one. Listed
  with the crossings in signoff/pending.
- **startup at ss, 85 C, 1.45 V read 10.30 us.** The RDY-low clamp holds
  the 1.6 V, 10 Ohm feed at 1.50 V and slows VOUT's last approach by about
  1.1 us. A higher RDY-low clamp level would mend it, but the fast, cold
  crossing's onset already peaks at 1.918 V. Listed.
- **onset_hold at ff, -20 C, 1.75 V read 2.88 %:** an overshoot before RDY
  while the reference settles, 0.78 % from RDY on. Listed.
- **The startup miss at ss, 85 C, 1.45 V is the LDO's slew.** Read from
  the startup bench's waveform there (commit 747017a): VREF is within 1 %
  by 5 us, then VOUT climbs at about 0.13 V/us (the pair's 0.75 uA into
  the 7.2 pF Miller capacitor) and approaches with a 1.6 us tail; VRECT
  sits at the RDY-low clamp's 1.50 V throughout. At ss_cold (a CI corner)
  the same slew leaves 9.90 us against the row's 10.

Three attempts at the crossings' misses, each on commit 747017a plus one
change, run on the crossings' benches at the three corners and the five
crossings (no mismatch):
1. **RG charged at once to its working range.** A pfet diode (W/L 0.42/8)
   from VRECT into RG carries a microamp while RG is more than a threshold
   below VRECT and nothing near it, so the 13 nA ramp covers only the last
   0.8 V or so. The ramp's slope where the bypass turns off is unchanged
   (7-18 mV/us), the hand-over ends at 153 us at ss_hot_145 (246 before)
   and iq there reads 17.3 uA (3732). But the chain bench's preset at
   ss_cold_rclow no longer finds the started state (its DC solutions hold
   RG at 0.85 V and VRECT at the coarse 1.755 V), and onset_peak at
   ss_cold rose 9 mV (1.856 V). Not kept.
2. **The LDO's tail twice (3 uA), its sinks with it, the pair W/L 4/2.4.**
   The longer pair keeps gm near its former value (moderate inversion), so
   the slew doubles and the margin holds: startup 7.77 us at ss_hot_145
   and 7.86 us at ss_cold, ldo_pm 48.9 deg worst (ff_hot), iq +3 uA; with
   the pair unchanged ldo_pm fell to 37 deg. But the faster LDO passes the
   hand-over's dip on to VOUT: onset_hold 3.35 % at ff_hot (1.96 %) and
   7.0 % at ss_cold_rclow (5.06 %). Not kept.
3. **The fine loop's lead from 8.4 pF down.** lim_step_damping at the two
   cold crossings with R and C low (0.30, 0.34) is the 10 uA point: the
   lead's zero at about 15 kHz put a lightly damped pair under the
   crossover. Damping, least over the three corners and those two
   crossings, against the lead: 8.4 pF 0.30, 5.9 pF 0.43, 4.6 pF 0.48, 3.9 pF 0.52,
   2.9 pF 0.62, 1.8 pF 0.75 (lim_loop); lim_pm rose with each cut (74 to
   81 deg worst at 2.9 pF). The clamp's step peak (trim bench, three
   corners, no mismatch) moved by at most 0.2 mV, onset_peak by at most
   11 mV (1.776 V at ss_hot_145) and onset_hold by -0.7 to +0.5 points.
   Kept at 2.9 pF: damping 0.62-1 at every crossing and corner.

## The limiter's and LDO's changes together

Three changes were made side by side and met their rows alone: the
limiter's new hand-over (`onset_hold` 0.99-1.43 %), its fine-loop lead and
Miller capacitors (`lim_pm` 76-86 deg with the real reference), and the
LDO's cascode compensation (supply rejection +8 dB). Together (onset_dc and
lim_loop, three corners, no mismatch):

| Combination | onset_hold tt / ss_cold / ff_hot | lim_pm |
|---|---|---|
| all three | 2.89 / 1.83 / 7.04 % | no started state found at any corner |
| compensation, cascode LDO | 2.28 / 5.57 / 6.96 % | 62-64 deg; damping read -0.63 at 100 uA |
| hand-over, compensation, Miller LDO | 0.99 / 1.00 / 1.52 % | tt, ff_hot met; ss_cold: no started state |
| compensation, Miller LDO (kept) | 4.14 / 5.57 / 1.96 % | 76-86 deg, damping 0.47-0.51 |

- **The cascode-compensated LDO lifts VOUT before RDY.** With the fast LDO,
  VOUT follows the reference's settling during onset and leaves the 1 %
  entry band by up to 7 % at ff_hot before RDY. Reverted to the Miller
  capacitor (ldo_pm 49.7-59.9 deg with the real reference).
- **The loop bench cannot find the started state at ss_cold with the new
  hand-over.** The operating point's gmin stepping passes through the
  coarse state, where RG (charged by about 13 nA) sits near 0, and at
  ss_cold the coarse level (1.83 V) lies within 20 mV of the fine one, so
  no hint tells them apart; hints for the limiter's and the start-up's
  nodes, settling from power-up first, and more Newton iterations did not
  help. A locked row (`lim_pm`) cannot be left unmeasured, so the limiter
  keeps the fine loop's compensation and not the new hand-over, and
  `onset_hold` stays pending. The next step is a loop bench that reaches
  the started state at ss_cold with that hand-over (an operating point
  taken from a transient, for instance by a probe that holds RG), then the
  hand-over back.
- **The step check read -0.63 with the cascode LDO (100 uA).** A 5.5 MHz
  ripple of the Miller loop rode on a settled step and the swing-ratio test
  read it as a growing ring. It does not occur with the kept LDO; the
  check's method is unchanged.

## Trim procedure

- **A tie of the predicted distance went to the higher code.** With VOUT
  at code 16 of 1.1965 V and 7 mV steps, codes 16 and 17 predict 3.5 mV
  either side of 1.20 V, but in floating point code 17 came out nearer by
  about 2e-16 V and was chosen, against the rule of the lower code on a tie.
  Fix: readings, steps and predictions are compared in whole nanovolts, so
  a tie stays a tie; the tolerance and the verify limits are compared the
  same way, so a reading exactly 0.5 % from 1.20 V is within.

- **The trim bench took 20 of CI's 36 minutes.** Each of the step
  measurement's six readings powered the part up anew (220 us a reading,
  20 samples at each corner). Fix: code 16 and the five toggled codes are
  read in one power-up, the code changed every 50 us after the first
  220 us; the verify reading keeps a power-up of its own. On sample 1 of
  each corner the readings and the chosen code are those of the former
  bench within 1 uV, and a sample takes 81 s instead of 121 s (six runs
  side by side).

- **CI took 34 minutes (commit 0416502), over its 30.** The benches use
  the cores in full (trim 16.5 minutes of sample runs, then the model 16.9
  minutes, its three corners' workers sharing the cores with the last
  benches), so the time is the work's. The trim runs stepped at 50 ns at
  most; at 200 ns a sample took 27-36 s on its own against 73 s at 50 ns, and
  its readings move by at most 0.3 uV (samples ff_hot 19, ss_cold 5 and
  tt 7 of that CI run, each against its CI log), the clamp step's peak
  by 0.3-0.4 mV. Fix: the readings at 200 ns, the clamp run still at
  50 ns; the model bench now starts its longest transistor points (below
  regulation, two presets each) first. The CI run on commit 8c2d275 took
  31 minutes, every figure unchanged: trim 9.1 minutes, then the model
  19.8, now the last to end (run records, minutes per bench). Open: the
  model's transistor points. Their carrier runs at 50 steps a cycle; at
  25 the model bench took 8.6 minutes for the three corners on a quiet
  machine, but the transistors' VOUT fell by up to 5.3 mV where the
  rectifier carries 300 uA below or at the edge of regulation (0 dBm:
  -5.1 mV at tt, -5.3 mV at ss_cold; -3 dBm: -1.9 to -2.9 mV) and by at
  most 0.5 mV elsewhere (dev run against the CI run's points). A
  reference that moves by a third of the model row's 15 mV is not kept.
- **KLU broke the chain's operating point.** ngspice's KLU solver ran the
  trim sample 7 % and the carrier onset 15 % faster with the same figures,
  but in the model's clamp point (tt, -3 dBm, 10 uA) the operating point
  failed (gmin and source stepping) and fell back to a transient one: 22
  minutes and still running, against 43 s with the default solver, and at
  the crossing ss_cold_rclow the chain bench found a different preset
  (VRECT 1.73 V, falling 11 mV/us). Fix: the default solver wherever a
  bench solves an operating point; KLU only in the carrier onset, which
  starts from zero without one.
- **CI took 31-32 minutes (commits 8c2d275, 747017a).** Counted from the
  run folders of the CI run on 747017a, the benches' runs add up to about
  225 core-minutes on 8 cores (28 minutes if packed without a gap), so a
  new order of the runs would gain a minute at most; the work must shrink.
  The model bench's runs took 214 process-minutes
  (two processes a core from its start), trim 68, stress 15. KLU on a
  point below regulation (tt, -3 dBm, 300 uA) saved 5 % and was left out.
  Two cuts: the points below regulation (five points, ten runs, 92
  process-minutes) read their presets after 900 cycles, not 1000 (the
  pairs were 1.5-3.2 mV apart there, against the 4 mV they must agree
  within; 2.2-4.1 mV after 800); and the trim's verify reading is the
  1.6 V level of the 27 C sweep (50 us after 1.45 V), which saves one
  220 us power-up of six in each sample (the two readings agreed to the
  10 uV printed on all 60 samples of the CI run on 8c2d275).
- **The model's point at ss_cold, 0 dBm, 300 uA lost its started preset
  with the 2.9 pF lead.** A capacitor changes no DC solution, but the
  point's feed (from the refitted model) moved in its sixth digit, and
  Newton's path among the macro's DC solutions with it: no fraction of
  RG's preset gave the started state (1 and 0.97: RDY low; 0.93-0.85:
  VREF at 0.2 V), where on commit 747017a 0.93 had. Held at VRECT instead,
  the two presets ended 9.5 mV apart after 800 cycles and the point went
  on to 3000, which would have added about 20 minutes to CI. Fix: the
  preset search tries the fractions again with ngspice's noopiter (the
  operating point by gmin stepping from the start), set after each reset;
  there 0.95 gives the started state (VRECT 1.258 V, VOUT 1.071 V). The
  first path and its fractions are as before, with 0.95 added.
- **800 cycles were too few below regulation.** The cut from 1000 cycles
  was first made to 800, from the CI log's means over blocks of 100
  cycles read one block late (the block of cycles 801-900 taken for the
  800th). At ss_cold, 0 dBm, 300 uA the presets then ended 4.1 mV apart
  (dev run), over the 4 mV, and the point went on to 3000 cycles. Fix:
  900 cycles (at most 3.2 mV in that CI log).
- **The clamp run read differently after the verify change.** At ss_cold
  (no mismatch, dev runs, same code) the clamp run read 1.8557 V at 1 mA
  with a window slope of 8.1 uV/us in the new order of runs (lead 8.4 pF),
  against 1.8558 V and 0.3-0.5 uV/us in the former order (leads 2.9 and
  3.9 pF): at 256-260 us VRECT is still ending the hand-over there, so
  small changes before it show. The 2 mA reading, which the clamp row
  takes, and the step's peak moved by under 0.1 mV. Left as is; the slope
  is printed with every sample.

## Verilog-A model

- **In the model's onset VRECT stayed at 15 mV.** The fine clamp's shunt was
  weighted by a logistic of RDY against VRECT/2, which reads 0.5 with both
  at 0 V, so half the fine loop sank the feed with VREF at 0 (its level at
  0 V). Fix: the weight's threshold sits 0.1 V above VRECT/2, so the fine
  loop counts only once RDY is high.
- **The coarse clamp sat 0.2 V under its level.** The knee
  (wcoarse/rcoarse) softplus(...) with a 20 mV width over a 0.88 Ohm slope
  turns to an exponential at 1 mA, 20 mV for every e of current. Fix:
  widths of 2 mV (coarse) and 1 mV (fine), so the knee is within a few mV
  of its line from 10 uA up.
- **A first-order start of the reference gave no room for the LDO's lag.**
  From VREF's half to 98 % a single lag takes 3.2 time constants; fitted to
  the half-start delay (2.6 us at tt) it was already 4 us later than the
  transistors' turn-on, and the LDO's lag fit went to its floor. Fix: two
  lags, an arming lag from VRECT's crossing of the start level and the
  core's own lag from VREF's half to 98 %, each read from its own interval.
- **The start level read 1.2 V, the lowest level offered.** In an onset
  the core starts while VRECT climbs through 1.2-1.6 V at a pace set by
  the coarse clamp, so no level stands out. Fix: the start level comes from
  a 400 us ramp (VREF half-started at VRECT 1.024 V at tt), and the onset
  gives only the lags.
- **The growth of the coarse level is not one exponential from one stall.**
  The stall before the growth reads 0.754, 0.822 and 0.888 V at 0.2, 0.5
  and 1 mA (a log law, 0.11 V an e of current), and with the stall fixed at
  the 0.5 mA level the model crossed 0.9 V 3.2 us late at 1 mA. Fix: the
  stall follows ln(I), and the growth's seed and time constant are fitted
  at each feed through the start level and the coarse level, their power
  law in the current between the two feeds.
- **The grown coarse level fell when the LDO turned on.** With the stall's
  log law still in the level after the growth, the shunt's current falling
  from 0.2 to 0.08 mA at turn-on took 0.1 V off it. Fix: the grown level is
  the soft minimum of the growing one and vcoarse, and the growth runs on
  0.3 V past it, so it stays at vcoarse.
- **The hand-over fading with a time constant never reached the fine
  clamp.** The transistors' VRECT falls about 67 mV at RDY and then climbs
  at 1.6 mV/us (the RG ramp). Fix: the coarse level drops by vcut at RDY and
  climbs at khand, both read from the onset.
- **The chain's block means read nothing.** A vector defined before `tran`
  lives in the plot before it, so the cycle period was not found after the
  run and every `meas` failed; the bench's check caught it. Fix: the period
  is defined after the run.
- **A preset below regulation settled with RDY low.** With only the preset
  feed and no hint for VRECT, the operating point at 0 dBm and 300 uA took
  VRECT 1.585 V with RDY low, where the LDO is weak. Fix: a hint of VRECT at
  the model's level; the feed sets VOUT 10 mV above and below the model's,
  and the bench fails a point whose preset is not the started state.
- **The LDO's bias fitted on regulating rows alone misses dropout.** In
  regulation VOUT hardly moves, so the divider's term cannot be told from
  the bias; the fit put 9.5 uA at VRECT 1.2 V where the transistors draw
  10.3. Fitted over every row from 1.0 V, the residue is within 0.3 uA in
  dropout, with the divider term an effective 132 kOhm (the divider is
  186 kOhm; the error amplifier's bias falls with VOUT).
- **The fit stopped at ss_cold on a level with RDY low.** The supply
  bench's staircase goes down to 1.0 V, and at ss_cold the reference lets
  RDY go at 1.05 V. Fix: the supply fit leaves out the levels with RDY low
  (the model's start level carries that region); it still fails if the
  1.6 V level has RDY low.
- **The reference's code bench read RDY low at ss_cold.** RDY rises about
  27 us after the ramp there, after the 18-20 us window. Fix: 40 us runs,
  read over 38-40 us.
- **The model's transient stopped at ss_cold ("timestep too small").** At
  RDY the coarse level fell by vcut (116 mV at ss_cold) at once, against a
  1.4 Ohm clamp. Fix: the cut follows RDY through a 1 us lag.
- **Two presets of a point in regulation drifted apart.** At ss_cold,
  -3 dBm and 100 uA, VRECT held 20 mV above and below the model's ended
  1.1979 and 1.2046 V after 3000 cycles (4.7 mV apart after 1000): with the
  carrier switched on, VOUT dips about 8 mV and recovers over several
  microseconds at -20 C, at a pace that depends on the preset. VOUT in
  regulation does not hang on the state, so such a point runs from one
  preset (1000 cycles); the two-preset rule stays for points below
  regulation, where it matters. (Later replaced: such a point is read
  with VRECT held at the transistors' own level; see the miss at ff_hot
  below.)
- **A hold level for the reference broke the model's start-up.** Letting
  the started reference hold down to half a staircase step below its
  lowest level with RDY high (as the transistors do) made the model's
  onset at ss_cold, 0 dBm and 300 uA fail to converge (the LDO's load pulls
  VRECT across the hysteresis, which then switches regeneratively). Taken
  out again; the model's reference starts and stops at one level.
- **The model bench failed at ss_cold, +3 dBm and 300 uA (CI on c5934a2).**
  The clamp point's feed preset, with VOUT hinted at 1.2 V, was not the
  started state at any preset of the hand-over node, and the bench fails
  such a point. Fix: as below regulation, the point then runs with VRECT
  held at the clamp level (VOUT 1.1997 V against the model's 1.2004 V in
  a dev run at ss_cold).
- **Three clamp points at ss_cold sat 0.12 V under the clamp.** At +3 dBm
  and 100 uA, 0 dBm and 10 uA, and -3 dBm and 10 uA the accepted preset
  had VRECT 1.729 V with RDY high: the limiter's hand-over node, preset at
  the clamp level above VRECT, kept the shunt sinking the feed there, and
  VRECT did not move in 300 cycles. Holding VRECT at the level instead
  overshot it to 1.879 V once the carrier came on (the shunt then carried
  none of the feed), and VOUT rose 27 mV with it. Fix: a clamp point's
  preset must have VRECT within 10 mV of the level; the hand-over node's
  preset at 0.9 of it gives that at ss_cold, and the three points read
  0.5-1.6 mV from the model (dev run of the bench's procedure at ss_cold
  against an earlier dev fit of the model).
- **The model missed the transistors at ff_hot, 0 dBm and 300 uA.** Below
  the clamp with the carrier on, the transistors' VOUT climbed with VRECT
  from 1.190 to 1.213 V over 1000 cycles (VRECT 1.70 to 1.73 V, still
  rising), 22.7 mV above the model's 1.1905 V (CI on c5934a2). Runs at the
  point (dev runs on the ff_hot netlist, 1000 cycles each): VRECT fed from a
  stiff 1.74 V with 4 mV peak to peak at 1.83 GHz on it, VOUT stayed at
  1.1907-1.1908 V, so the carrier's ripple is not the cause; an RC filter
  (1 kOhm, 5 pF) on the reference's supply changed nothing, and 200 pF more
  on VRECT slowed the climb with VRECT's. The cause is the point's own
  settling: there VRECT sits where the rectifier's current, falling by
  about 80 uA/V, meets the macro's, nearly flat, so 10 uA of model error
  puts the model's VRECT 0.1 V off, and from a preset at the model's level
  VRECT creeps to the transistors' level over microseconds while VOUT
  follows it through the reference's and LDO's slow loops (VREF 0.5973 to
  0.6023 V, ratio VOUT/VREF 1.9935 to 2.0013). A second preset where the
  first run headed (1.740 V) climbed again, to 1.761 V, with VOUT at
  1.2053 V. Fix: a point in regulation runs with the carrier on and VRECT
  held, first at the model's level and 50 mV above, then where the mean
  current into the hold is zero (1.812, then 1.8033 V, 0.29 uA); there
  VOUT reads 1.1911 V, 0.6 mV from the model. At ss_cold, -3 dBm and
  100 uA the same reads 1.1995 V at 1.7478 V, 0.5 mV from the model, where
  the free-running point still recovered at 1.1961 V after 1000 cycles.
- **The model's records stopped at a point below regulation ("timestep
  too small" on VRECT).** Where the rectifier cannot carry the load (tt,
  -6 dBm and 100 uA, for one) the model hiccups: VRECT climbs to the
  reference's start, the LDO's load pulls it back, and the reference stops.
  VREF followed VRECT at once through the headroom step (39 mV wide), so
  kclamp VREF climbed faster than VRECT there and the fine shunt's current
  fell as VRECT rose: a fold that ngspice cannot step through. Fix: the
  headroom reaches VREF through a 0.1 us lag. Of the 189 points (63 a
  corner), 6 then still failed (tt -6 dBm 100 uA; ss_cold -5 and
  -4 dBm at 100 and 300 uA; ff_hot -8 dBm 100 uA), all where VRECT swings
  between the coarse stall and the start level; the records keep them as
  failed points and list them, and the target exits with an error. A
  second attempt lengthened the lag to the core's own (0.3 us) and to
  1 us: at 0.3 us all six still failed, at 1 us two of the six ran (tt
  -6 dBm, ss_cold -5 dBm at 300 uA) and four failed; not kept (dev runs
  on the records' fitted cards). Widening the coarse clamp's knee to
  10 mV, the fine clamp's to 5 mV or the headroom step to 0.1 V did not
  help either. A third attempt weighted the fine shunt by VREF (its
  loop's bias comes from the reference, so it should fade once VREF falls
  under 0.3 V): all six still failed, now as VRECT climbed at 2 V/us into
  the coarse clamp after the LDO let go of its load; not kept. The stiff
  coarse clamp (1.9 Ohm, 2 mV knee) with its level following the lagged
  shunt current's logarithm is the next suspect. With both clamps off the
  six run; with either on they fail. Further variants on top of the VREF
  weighting (the growth rate floored at 1 uA of shunt current; ngspice's
  trtol 1; Gear integration) each ran some of the six and failed others,
  the failure moving with the hiccup's trajectory; none kept.
- **VRECT read -0.19 V in the model at ss_cold, -10 dBm.** The LDO's and
  limiter's supply currents (iq0 + giq (VRECT - 1.6), floored at zero)
  stayed near 1 uA at VRECT = 0, above the rectifier's 0.59 uA there. Fix:
  both fade below 0.3 V, as the reference's does (VRECT 0.197 V there).

## Start-up under mismatch, the onset peak's samples and the skewed crossings

- **Start-up over 20 samples at ss_cold: 12 of 20 over 10 us, worst
  11.35 us (startup bench, sample 14).** The reference itself comes up at
  the same time in slow and fast samples (VREF within 1 % by about 7 us);
  the spread is the LDO's slew, its pair's 0.75 uA into its 7.2 pF Miller
  capacitor as mismatch moves it: 0.13 V/us on sample 14 against 0.2 V/us
  on sample 12, with VOUT 1.144-1.255 V at the code chosen at typical.
  Inside the start-up, the kick came on late: on a 1 us ramp at ss_cold the
  keeper (eight pfets of l=20 with their gates on VSS, about 0.6 pF of
  channel) held the comparator's output D at 0.3-0.4 V until 2.8 us, so the
  kick was off while VRECT rose and the core crept up on the mirror current
  the ramp had coupled onto the gate bus. Attempts (startup and onset_dc,
  three corners, no mismatch unless said):
  1. 150 fF (MIM) from D to VDD: the kick on at 0.7 us; startup 5.80 /
     8.85 / 4.94 us (tt / ss_cold / ff_hot), 20 samples at ss_cold worst
     9.80 us. But onset_hold rose to 3.02 / 3.06 / 4.17 % (0.99 / 1.00 /
     1.52 % before): on the 0.2 mA onset VRECT still rises at the release,
     the capacitor holds D up, the kick lets go about 0.7 us later and VREF
     overshoots to 0.708 V (0.663 V before), VOUT to 1.235 V at ff_hot. With
     50 fF: 9.02 us, onset_hold 1.79 %; 100 fF: 8.92 us, 2.88 %; 150 fF with
     the comparator's tail doubled: 8.96 us, 2.72 %. With the capacitor cut
     off at 5 us (dev bench, ff_hot, 0.2 mA) the release and VOUT were those
     of the design before, so the release is what the capacitor harmed. Not
     kept.
  2. The keeper at l=10 a device (twice the current, a quarter of the RC):
     startup 9.23 us, but at ss_cold the onset never raised RDY and VOUT
     ended 7.6 % off (onset_reach): the keeper held the kick half on against
     the comparator. Not kept.
  3. Kept: the same 150 fF lifts D only until the kick is on. A
     transmission gate (pfet on K low, nfet on DN high) joins it to D; once
     K rises it is cut off and emptied to VSS, and at the release it rejoins
     D empty, which pulls D down. The kick comes on at 0.75 us at ss_cold;
     startup 7.14 / 9.22 / 6.18 us, onset_hold 1.00 / 0.95 / 1.51 % (the
     same as before at the three corners), and over 20 samples a corner
     10.33 us worst at ss_cold (samples 6, 10 and 14 over 10 us), 7.80 us
     at tt, 7.22 us at ff_hot. The rest is the LDO's slew; listed. Its cost
     is at a crossing: at ss, -20 C, R and C low the onsets used to start
     the kick only at about 12.7 us, once VRECT had left its stall near
     0.85 V and reached the clamp; with the lift it is on from about 3 us,
     the reference runs while VRECT climbs 0.25 V/us to the clamp, VREF
     overshoots to 0.76 V and a VOUT already near its band follows to
     1.243 V: onset_hold 4.13 % there (0.99 % without the lift). The same
     overshoot on a fast climb, with the kick on early from the keeper
     alone, gave 5.05 % at fs, 85 C, 1.45 V before the lift (5.30 % with
     it). A pfet alone in the gate (no nfet) changed neither figure.
  4. Beside 3, a sink of about 0.5 uA on the gate bus while the kick is on
     (two nfets of l=20, gate K), for the op-amp whose weak tail slews the
     bus during start-up: the ss_cold runs stopped (timestep too small) and
     onset_hold read 4.38 % at tt. Not kept.
- **The start-up bench's final value.** The bench ran a 150 us started
  solution for its final value and then a 100 us ramp (about 60 s a run).
  VOUT's mean over 45-50 us of the ramp run stands in for it: over 20
  samples a corner (dev run of both) the figure moved by at most 0.005 us
  at tt and ss_cold and 0.075 us at ff_hot, where the hand-over still lifts
  VRECT (VOUT moves 0.06-0.16 % over 40-50 us there). A run whose VOUT
  moves more than 0.2 % over its last 10 us is rerun to 400 us: at ss,
  85 C, 1.45 V the hand-over ends about 250 us after power-up and a rerun
  to 150 us still moved 0.22 % (the bench printed 100); at 400 us it read
  9.70 us there and 9.40 us at ff_hot with R and C high, against 9.70 and
  9.41 us from the former bench. The started-state check (VREF
  0.55-0.65 V, V(R1) above 20 mV) reads the same window, with VOUT/VREF
  within 1.8-2.2. A run takes about 13 s of one core. Steps of 50 ns at
  most moved the figure by 0.42 us at tt (100 ns: 0.77 us at ss_cold);
  10 ns agreed with 20 ns within 0.004 us, so the bench keeps 20 ns.
- **The 1 mA onset does not peak in its first tens of us.** Over 200 us
  (onset_dc's 1 mA run) the highest VRECT is the settled fine clamp at the
  hand-over's end: 1.8547 V at 186 us (tt), still climbing at 200 us at
  ss_cold (1.852 V), 1.8468 V at ff_hot; up to 30 us it is the coarse
  clamp, 1.677 / 1.831 / 1.488 V. A sample's settled clamp at the code
  chosen at typical is an untrimmed part's, and a run to the hand-over's
  end costs a minute or more, so the sampled row reads until 10 us after
  RDY (45 us, or 90 us where RDY rises after 35 us: RDY at 26.5-29.4 us
  over the ss_cold samples) and each sample's settled clamp at its trimmed
  code stays with the clamp row. With steps of 50 ns at most (20 ns in
  onset_dc) the peak moved by at most 0.4 mV over 20 samples a corner;
  a run takes about 9 s of one core.
- **The brown-out bench would not run.** It fed a fixed 1.6 V and never
  used the corner's supply, which signoff refuses for a bench without a
  row. Fix: the supply's level is the corner's input. At ss_cold RDY stays
  at VRECT (0.80 V) through the 10 us dip to 0.8 V, as it did before the
  start-up's change (the ready flag has no supply condition; pending).
- **The skewed crossings.** sf (slow NMOS, fast PMOS) at -20 C and fs at
  85 C, both at 1.45 V with R and C at the end that hurts, joined the
  crossings (make crossings, run records). No loop row read 0: every loop
  bench reached its started state from its power-up at all seven
  crossings. Misses there, each with its cause:
  - onset_reach at sf, -20 C had read 4.7 %, and 2.22 % on the sources
    before the lift; with it 0.97 %, VOUT within 2 % only from 45.5 us. With the 0.2 mA source VRECT
    stalls at 0.74-0.90 V for about 35 us: the shunt's gate sits at
    0.64 V, lifted at the first jump of VRECT, and with slow NMOS in the
    cold its RDY-low pull-down cannot empty it, so the shunt sinks the
    whole feed. RDY at 55 us follows from the stall (the kick lets go at
    about 43 us, the ready delay is 13 us); the start-up and the ready
    delay are not its cause. The stall lies in the limiter; listed.
  - startup at sf, -20 C, 1.45 V: 10.03 us. The kick is on at 0.85 us and
    VREF within 1 % by about 7 us; VOUT then slews at about 0.15 V/us (the
    LDO). Listed.
  - onset_hold at fs, 85 C and at ss, -20 C with R and C low: above.
- **RDY's supply condition: the stack named as the next attempt cannot set
  the window.** A pfet_01v8 diode over an nfet_01v8 diode, both W/L
  0.42/10, fed 10 nA (dev bench, DC): 1.48 V at tt, 1.59 V at ss_cold,
  1.32 V at ff_hot, 1.59 V at sf, -20 C and 1.35 V at fs, 85 C (at 3 nA
  1.17-1.48 V, at 30 nA 1.47-1.73 V). The spread, 0.27 V, is twice the
  1.20-1.35 V window, and at ss_cold the stack alone needs more than the
  lowest operating VRECT, 1.45 V; most of it is the pfet (0.99 V at
  ss_cold against 0.84 V at ff_hot) and the temperature. A threshold from
  two bias-free junctions in series does not fit; one taken against the
  reference (VRECT divided against VREF) would, but only once VREF is
  known to be valid, which is what the flag is for. Not built; pending.

## The clamp with the tag's storage (revision 3)

Runs on the schematic blocks and the extracted rectifier; "dev" marks a
run of a variant that was not kept, from a scratch bench or cell copy.

- **Where the clamp's spread comes from (trim bench, tt, 20 samples, on
  commit 627e47b).** Each sample's clamp at 1 mA was split into its parts,
  VRECT = ratio (VREF + the OTA's offset), which rebuilds it within
  0.01 mV: the limiter's OTA offset, standard deviation 10.0 mV at the tap
  (30.9 mV at the clamp); the trimmed VREF, 7.48 mV (23.1 mV at the
  clamp), which is the LDO's offset, 6.86 mV (21.2 mV at the clamp,
  correlation -0.97 with VREF: VOUT = 2 VREF is trimmed, so the LDO's
  offset moves VREF the other way); the divider's ratio, 0.092 %
  (1.7 mV). The clamp read 34.3 mV; with each sample's OTA offset set to
  the mean, 23.1 mV, so the LDO's offset alone exceeds the 20 mV budget.
  On the OTA alone (dev bench, 60 samples) its 7.2 mV was 6.3 mV from the
  pair and 3.5 mV from the mirror. Fix in the limiter: pair lvt W/L 16/1
  (weak inversion, four times the area), mirror W/L 2/4 (four times the
  area). Now the OTA reads 4.0 mV (12.3 mV at the clamp) and the clamp
  27.4 mV at tt. The 20 mV budget is not met (attempts below).
- **With 8.2 nF on VRECT the fine loop's margin fell to 41-43 deg
  (lim_loop, 100 uA, three corners; 48-49 deg at 10 uA, 57-61 deg at
  1 mA).** With the storage the loop crosses unity between two poles, the
  shunt gate's (OTA output resistance with the gate and Miller
  capacitance) and VRECT's (the shunt's gm through the Miller capacitor,
  over the storage); phase comes back only from the divider's lead (at
  most 31 deg, its ratio being 3.08) and from the zero where the Miller
  path takes over, near gm/CC. Dev runs at tt moved margin between 10 uA
  and 100 uA but not their sum (about 90 deg): a larger Miller capacitor
  (3 pF: 44.8 / 45.6 deg), a larger lead (4.2 pF: 52.3 / 35.3), a
  1.5 uA tail (50.3 / 39.8), a pair in strong inversion (W/L 1/4:
  37.5 / 48.3). Fix, in two parts. A floor on the shunt gate (R25,
  below) whose follower carries a few nA at 10 uA of shunt current and
  lowers the gate node's resistance there: 10 uA went to 62-92 deg. Then
  a 0.4 uA tail (gm/CC lower) for 100 uA: lim_pm with 8.2 nF 48.3 / 49.6 /
  46.2 deg (tt / ss_cold / ff_hot), 95-101 deg without storage.
- **A second Miller capacitor behind the RDY switch kept RDY from rising
  (dev power-up, tt).** 2.6 pF from the OTA's output to VRECT, the output
  held at VSS while RDY was low, gave lim_pm 47-48 deg with 8.2 nF and a
  1 uA tail; but at RDY the coarse clamp's shunt gate sat at 0.61 V, the
  switch shared its charge with the empty capacitor, the gate fell to
  about 0.35 V, VRECT jumped to 1.9 V and RDY fell; the start-up repeated
  for 400 us. Not kept: the 0.4 uA tail does the same for the margin
  without a charged node behind the switch.
- **The coarse clamp with 8.2 nF: 14.3 / 11.9 / 18.0 deg (clamp_loop,
  tt / ss_cold / ff_hot; 59-84 deg without storage).** The stack's mirror
  is a transconductance of about 26 uS into the shunt gate, fifteen times
  the fine loop's, with no divider lead, so the same two-pole crossing
  has nothing to lift it. Three recorded attempts (dev runs, tt, 8.2 nF,
  margins at 10 uA / 100 uA / 1 mA / 2 mA):
  1. The shunt-gate floor also while RDY is low: 31.8 / 16.5 / 33.1 /
     39.2 deg.
  2. A lead on the stack's node S (1.8 pF to VSS, so the mirror sees the
     whole of VRECT's fast change instead of half): 15.9 / 20.7 / 41.1 /
     47.0 deg.
  3. Both, with 4 pF on S and the floor at twice its current: 53.4 /
     25.7 / 42.5 / 45.8 deg.
  Best 25.7 deg; none kept, and lim_coarse_pm is pending. Cutting the
  mirror's transconductance tenfold would move the coarse sink that the
  hand-over fades (onset_hold).
- **On the carrier's return the shunt gate slewed up from VSS (R25;
  return bench, dev, tt, no mismatch: the stand-in at 593.5 uA with
  25.5 kOhm and 6.8 nF, a 13.1 us low pulse).** VRECT fell to 1.457 V
  (the stand-in's resistance stays on VRECT) and on the return peaked
  69 mV over its settled 1.851 V. Fix: a follower holds the OTA's output
  at a floor just under the shunt's threshold (a replica of four of the
  shunt's fingers at 0.1 uA, less n Vt ln(I_tail / 0.1 uA)). With the old
  OTA the return then peaked 3 mV over; with the 0.4 uA tail that the
  storage's margin needs, 19.8 mV (trim bench below: 9.1 mV on average
  over the 2 mA clamp, 19.7 mV over its own settled level).
- **The slower OTA lifts the clamp at 1-2 mA.** With the 0.4 uA tail and
  the wide pair's L of 1 (kept short so the shunt-gate pole stays up with
  the storage), the fine loop's gain is about 37: VRECT moves 31-41 mV
  from 10 uA to 2 mA of shunt current (lim_loop, three corners), and the
  OTA's mean offset at 1 mA is +3.7 mV (trim bench, tt), so the clamp's
  mean at 2 mA went from 1.854 to 1.865 V. A weaker output mirror
  (0.9 of the diode) would centre it, but at ff_hot it put the tap 14 mV
  under VREF at 10 uA (dev), outside the loop bench's started state; a
  longer mirror costs the storage's margin. Not changed.

## Reader commands and supply rejection

The command bench (`command`) powers the macro up from the rectifier's
output at +3 dBm with the tag's 6.8 nF on VRECT, then sends a 12.5 us
delimiter and four data-0 symbols at Tari 25 us with 13.1 us low pulses.
The rectifier enters as its Norton equivalent over VRECT 1.6-1.9 V, from
the extracted rectifier and its L-match with VRECT held at 1.6, 1.7, 1.8
and 1.9 V (cycles 101-150): tt 589.6 uA and 27.1 kOhm, ss_cold 543.9 uA
and 31.8 kOhm, ff_hot 711.3 uA and 11.4 kOhm. On the design before this
section the bench read, at tt, VOUT 1.1628-1.2949 V (7.90 %) and VRECT up
to 1.928 V.

- **The LDO's gate followed VOUT above the loop's crossing (ldo).** The
  Miller capacitor from the pass gate to VOUT held the gate on VOUT above
  100 kHz, so every millivolt of VRECT reached the pass device's VSG: about
  0 dB from 100 kHz to 1 MHz. Fix: cascode compensation, 5.4 pF from VOUT
  into the NMOS folding node, so the gate rides on VRECT through the pass
  device's own capacitance; the folding sinks carry 3 uA a side, so the
  cascode that passes the feedback current to the gate stays fast. The LDO
  alone (bandgap on a quiet supply) then read 31-38 dB from 100 to 300 kHz
  at 100 uA, tt.
- **The LDO's input pair carried VRECT into VREF (ldo).** With its bulk on
  VRECT, the pair's tail moved with the supply through the body effect
  (-15 dB at 500 kHz) and the gate capacitance coupled it into VREF's
  600 kOhm: VREF read -34.5 dB at 500 kHz with the bandgap on a quiet
  supply. Fix: the pair's bulk on its tail; -67 dB. The limiter's OTA pair
  still has its bulk on VRECT and couples -52 dB at 100 kHz and -43 dB at
  300 kHz into VREF.
- **VREF followed the reference's loop error (bandgap).** The op-amp drives
  the mirror bus against a resistor to VSS, so above a few kilohertz the
  bus, and every mirror current, moves with VRECT: VREF 12.5 dB at
  100 kHz, 6 dB at 300 kHz. Fix: the VREF and bias mirrors (XMPR, XMPN)
  take the bus through 9 MOhm against 3 pF to VRECT, a pole near 6 kHz,
  bypassed while RDY is low. A code step changes R3 only, so the trim
  procedure's readings are not slowed. Three things were learnt on the
  way: the filter string's parasitic capacitance to VSS set a floor
  (-40 dB at the filtered gate) until the string was put over a well on
  VRECT; a pole at 1.8 kHz (10 pF, 9 MOhm) left the startup bench's
  preset run at ff_hot unsettled at 150 us (VREF 0.6427 V against
  0.5999 V from zero, startup read 100 us), so the pole stays near 6 kHz;
  and a 10 pF filter capacitor on the bus through the bypass held the
  bus up at power-up (startup 95 us at ss_cold) until the bypass went
  through 115 kOhm and the capacitor came down to 3 pF.
- **The trim procedure refused 4 of 20 samples at tt (trim_verdict).**
  With the filter's pole at 6 kHz a 0.15 V step of VRECT lifted VOUT by
  4.4 mV at once (the filtered gate rides on VRECT only to within its
  capacitive divider, and above the pole the loop no longer cancels
  XMPR's output conductance), and the error decayed with the filter's
  27 us: 0.84 mV off 50 us later, against the procedure's 0.5 mV between
  two readings of one code (samples 5, 14, 16 and 19; the trim row itself
  was met at 0.94 %). Fix: 3 MOhm, a pole near 18 kHz: 0.08 mV off after
  50 us (tt, no mismatch); VREF's rejection fell by about 3 dB from 30 to
  300 kHz.
- **VOUT jumped to VRECT at power-up (ldo).** Without capacitance of its
  own on the pass gate, the gate fell faster than the loop could follow
  as the amplifier's bias came up: VOUT 1.55 V at 4.3 us, ss_cold (startup
  bench). 0.05 pF from the gate to VRECT still let it reach 1.30 V. Fix:
  0.1 pF, peak 1.201 V.
- **The op-amp's crossing at 0.6 MHz left 31 degrees (bgr_opamp).** The
  start-up attempts below moved the op-amp's compensation from 2.45 to
  0.6 pF (crossing 0.2 to 0.6 MHz, so the bus settles before the LDO
  slews) and its load resistor from 1.09 MOhm to 500 kOhm (1.4 uA, so the
  bus pulls the filter capacitor down at power-up). With the zero resistor
  at 58 kOhm (about 1/gm6) the second stage's pole sat near the crossing:
  bgr_pm 31.1 / 30.7 / 35.1 deg (tt / ss_cold / ff_hot). Fix: the zero
  resistor back at 230 kOhm, a zero below the crossing: 50.6 / 56.3 /
  53.4 deg.
- **Attempt at a VRECT-referenced bus (bgr_opamp, not kept).** The op-amp's
  output as a current into a PMOS diode on the bus (second stage
  degenerated, an NMOS mirror sinking from the diode, the dominant pole on
  the first stage's output to VDD), so that the bus follows VRECT without
  the loop. DC loop gain 34-35 dB (the lvt pair's output conductance),
  systematic offset -0.9 mV and, with the mirror load degenerated too,
  +0.5 mV; bgr_pm 45-50 deg; startup 19.4 us at ss_cold, since nothing
  draws current from the bus until the start-up's kick and the first
  stage then slews on the 80 nA trickle. Reverted.

Start-up within 8 us (startup read 9.90 us at ss_cold before; the LDO's
slew was 0.75 uA into 7.2 pF). Three attempts, each with the filtered
reference above:
1. LDO tail 3 uA and 5.4 pF, the op-amp's load resistor at 180 kOhm (the
   bus falls fast enough at power-up to pull the filter's capacitor down):
   startup 4.7 / 6.3 / 5.6 us (tt / ss_cold / ff_hot), but onset_hold
   19.8 / 8.7 / 17.9 %. At carrier onset VRECT still ramps through
   1.0-1.6 V when the reference starts; the bus lags the ramp (the
   op-amp's load resistor ties it to VSS, and below 1.4 V the first stage
   has little headroom), so VREF runs 10-25 % high (0.77 V at VRECT 1.19 V,
   tt, 0.2 mA) until VRECT stops, and the fast LDO, in dropout, carries
   VOUT up with it once VOUT has entered its band.
2. The same with the LDO slower, 1.5 uA and 5.4 pF: onset_hold 2.76 % at
   tt, startup 10.24 us at ss_cold; with 7.2 pF 0.99 % and 12.2 us.
3. The op-amp's load resistor at 500 kOhm, so that the core starts later
   in a slow onset, and the LDO at 1.5 uA and 5.4 pF without capacitance on
   the pass gate: startup 8.11 us at ss_cold and onset_hold met at every
   corner, but VOUT jumped to 1.55 V at power-up (above); bgr_pm was then
   31 deg (above). With 0.5 pF on the gate startup read 10.5 us, with
   0.1 pF 9.33 us, and with the zero resistor at 230 kOhm 9.53 us.
Kept: attempt 3 with 0.1 pF on the gate and the 230 kOhm zero resistor.
Best figure with every row met: 9.53 us at ss_cold.
The next step is a reference that follows a VRECT ramp before RDY without
the loop (the attempt at a VRECT-referenced bus above, with a start-up
path of its own).

## The LDO's cascode compensation, taken back

Runs on the schematic blocks and the extracted rectifier, after the clamp
and the reader-command changes were put together (commit 8a2db7e); "dev"
marks a scratch copy of a bench with a variant LDO.

- **lim_step_damping read 0.0036 at tt (lim_loop, no storage, 1 mA).** The
  step of the stand-in's current lifted VRECT 9 mV, which then decayed
  without a ring; on top rode a 0.15-0.3 mV ring near 9 MHz that the
  bench's hysteresis (2 % of the first excursion) took for the loop's own.
  With a 2 ns step (dev) the ring stayed, damped to half in each period,
  and it was larger on VOUT (1.5 mV): the LDO's, excited through VRECT.
- **The LDO's cascode compensation had 6-11 deg at its pass gate.** The
  loop bench broke the loop at the divider only (88-92 deg). A second probe
  at the pass gate (dev, tt) read 60 / 97 / 11 / 6 deg at 0 / 10 / 100 /
  300 uA, crossing at 8-11 MHz: the local loop from VOUT through the 5.4 pF
  into the folding node, the NMOS cascode, the gate and the pass device
  back to VOUT. Its gain-bandwidth is (Cc / C_gate) (gm_pass / C_L), far
  above the cascode's pole gm_c / Cc (2.25 uA in weak inversion into
  5.4 pF, near 2 MHz). Variants (dev, gate break at tt, start-up at
  ss_cold): Cc 1.2 pF with the tail cut to 0.335 uA (same slew) and 0.5 pF
  from the gate to VRECT met 52 / 74 / 82 / 60 deg and the command at tt
  (0.94 %), but started in 11.4 us, since the larger gate capacitance and
  the smaller Cc took away the early jump of VOUT that had shortened the
  start-up; the same with a 0.5 uA tail (slew 0.42 V/us) started in 8.9 us
  but onset_hold read 2.6 % (tt), 3.7 % (ss_cold) and VOUT at ff_hot was
  never within 1 %; Cc 0.6-0.8 pF with 0.1 pF on the gate started in
  9.9-10.3 us and left VOUT 4-6 mV low (less loop gain). Fix for now: the
  Miller-compensated LDO back (54-89 deg at both breaks, tt), with the
  pair's bulk on its tail kept, and the loop bench judging the pass-gate
  break as well, at every crossing, so that the row sees every loop. The
  reader command then misses its VOUT row, as the gate follows VOUT above
  the crossing. Superseded by the gate lead and the onset brake (the LDO's
  pass gate and the onset brake, below), which keep the cascode
  compensation and meet both.
- **lim_coarse_pm read 0 with 8.2 nF at tt and ff_hot (clamp_loop).** The
  operating point is not unique, and with the storage ngspice's fallback
  transient (10 us) ended with VRECT still charging: at tt the 10 uA point
  settled at VRECT 1.06 V with the shunt off, at ff_hot the 1 mA point's
  ac analysis found another state. Fix: with storage the bench takes its
  point from a 400 us power-up (RDY is tied low there, so the power-up ends
  in the coarse clamp's state); the margins it then reads are the coarse
  loop's own (pending).

## Reader commands: storage and the least feed

The least feed that carries a reader command comes from the model
(`make command-feed`, run records), with 6.8 nF on VRECT.

- **No feed carries a command at 300 uA (model, every corner).** In each
  13.1 us low pulse, and half of each 1.5 us edge, the load and the macro
  draw about 320 uA with no feed for about 14.6 us, which takes 0.69 V from
  6.8 nF. VRECT falls from the clamp to 1.21-1.25 V, and VOUT leaves its
  band whatever the feed between the pulses (+10 dBm: 10.0 % low at tt,
  32.7 % at ss_cold, 9.0 % at ff_hot). Cause: the storage. The rule asks
  15.4 nF at 300 uA. Fix: none in the macro. A C_S above 8.2 nF lies
  outside what the limiter's loops are judged with, so the datasheet limits
  the load during commands to the 150 uA that 8.2 nF carries by the rule.
- **With 1 ms of power-up VRECT had not settled at 10 uA (model, tt).**
  Near the least feed at 10 uA the feed meets the macro's draw below the
  clamp, where 6.8 nF settles against the rectifier's 22 uS with a time
  constant of about 0.25 ms. At 1 ms VRECT still rose 3-4 mV over the 50 us
  before the command, and at -6.72 dBm it started the command at 1.370 V
  against 1.384 V after 10 ms. Fix: the model's power-up is 4 ms, and a
  point is decided only where VRECT has settled within 0.5 mV over the
  50 us before the command, or where VOUT is already out of its band.
- **The model carries a command at 100 uA one step (0.16 dB) below the
  transistors (tt).** At the least feed VRECT falls to about 1.24 V in the
  command, below the operating range. There the transistors' VOUT sags by
  degrees (1.80 % at VRECT 1.275 V, 3.18 % at 1.231 V), while the model's
  stays within 0.5 % to 1.243 V and then drops away. Its LDO's dropout has
  a sharper knee, and it carries no supply rejection. Not refitted: the
  datasheet gives the transistors' figure at tt and 100 uA, and the model's
  elsewhere as the model's.
## The LDO's pass gate and the onset brake

Runs on the schematic blocks and the extracted rectifier unless marked
"dev": a variant's cell in a scratch copy, either through the benches or
through two scratch decks, the LDO alone with an ideal 0.6 V reference and
a 1 uA bias sink (both Tian breaks, loads 0, 10, 100 and 300 uA), and the
start-up and onset decks reading VOUT, VREF and the gate each microsecond.
The dev start-up deck counts from 1.20 V, not from the final value, and
reads about 0.9 us above the bench.

- **The cascode compensation's local loop (ldo).** With 5.4 pF from VOUT
  into the folding node and 0.1 pF on the gate, the loop VOUT -> CC ->
  cascode -> gate -> pass -> VOUT crossed at 8.4-11.9 MHz and the loop
  bench read 41 / 26 / 9 / 5 deg at the pass-gate break (0 / 10 / 100 /
  300 uA, tt): the cascode's gm at 2.25 uA over CC is a pole near 1.8 MHz
  inside that loop, whose crossing scales as gm_pass CC / (C_gate C_L).
  The Miller capacitor that replaced it held the gate on VOUT above the
  loop's crossing, and the command bench read VOUT 5.4 % off. Fix: a lead
  on the gate, 1.5 pF to VRECT through 40 kOhm (a zero near 2.7 MHz, below
  the local crossing, the pole above it), with CC at 3 pF: loop bench
  51.5 / 57.0 / 48.1 deg least (tt / ss_cold / ff_hot, both breaks, every
  crossing); the fault with 0.7 pF reads 19.0 deg at tt.
- **Start-up against onset_hold (ldo).** Both rows are set by the LDO's
  slew, the tail over CC. At ff_hot in the 0.2 mA onset the bias mirrors
  run high with VREF while VRECT ramps (the LDO's bias diode 24 mV above
  its final VSG, about 1.8 times its current in weak inversion), so the LDO slews at
  0.5-0.6 V/us there against 0.24-0.3 V/us in the start-up at ss_cold;
  VOUT reached its band while VREF was still high. Three attempts:
  1. The gate lead alone (2 pF, 30 kOhm) with CC at 5.4 pF (benches):
     command_vout 0.63 %, onset_hold 0.99 % (tt), but startup 11.44 us at
     ss_cold: the gate capacitance removed the power-up jump that had
     shortened the earlier start-up. A smaller CC traded one row for the
     other (dev, 1.5 pF, 40 kOhm lead): 4.8 pF, start-up deck 11.0 us, onset_hold
     1.14 % at ff_hot, 0.2 mA; 4.2 pF, 10.3 us and 2.9 %; 3.6 pF, 9.6 us
     and 6.5 %.
  2. A filter on the tail's gate (1 MOhm, 1 pF to VRECT), so that the tail
     does not follow the bias's overshoot (dev, 4.2 pF): onset_hold 1.00 %
     at ff_hot, start-up deck 13.7 us; with 300 kOhm and 3.6 pF 11.1 us
     and 1.13 %, no better than a larger CC.
  3. An onset brake: 3 pF from VRECT into a diode-connected nfet, mirrored
     x3 off the tail, so that a rising VRECT takes the tail's current while
     the reference has not settled, and CC at 3 pF for start-up. With the
     diode alone (dev) the node kept 0.55-0.6 V for microseconds after the
     power-up ramp and still braked the slew (start-up deck 10.2 us); with
     1-2 MOhm to VSS beside it the resistor took too much of the
     capacitor's current at ff_hot (onset_hold 2.8-6.5 %); an RC alone
     (4 pF, 1 MOhm) builds up too slowly (4.4-9.6 %). With 3.9 MOhm
     (four xhigh_po units): startup 6.51 / 8.39 / 5.38 us, onset_hold
     0.98 / 0.97 / 1.18 %, onset_reach 0.20 / 0.02 / 1.09 %, onset_peak
     1.863 V, command_vout 0.57-1.38 % (tt / ss_cold / ff_hot). Kept,
     with the xhigh_po units (to which this kit's models give no
     temperature coefficient, and which can set a false operating point)
     replaced by 18 res_high_po units of 0.35 x 200 um, 4.0 MOhm: startup
     5.20-8.29 us, onset_hold 0.98-1.19 %, onset_reach 0.02-1.09 %,
     onset_peak 1.863 V, command_vout 0.57-1.38 %, ldo_pm 48.1-57.0 deg
     (signoff sim of startup, onset_dc, command and ldo_loop at the three
     corners, no mismatch).
  Static, the brake's node sits at VSS; through the command (dev, tt and
  ff_hot) it stayed within -0.18 and +0.15 V, below the mirror's
  threshold. On commit 712edbf, schematic blocks and extracted rectifier,
  no mismatch unless stated: startup_samples 7.31-9.54 us at ss_cold and
  at most 7.20 us at tt and ff_hot (20 samples a corner), chain_vout
  0.78 % (ff_hot), chain_vrect 1.861 V, dropout 1.187 V, iq 24.5 uA at tt
  (22.2-27.8 uA over the corners), startup_slow 0.0013 %,
  startup_offset 0.0021 % and psrr 28.2-33.3 dB at 10 kHz (stretch,
  40 dB).

## The LDO's offset and the clamp

Runs on the schematic blocks and the extracted rectifier.

- **clamp read 1.952 V and clamp_rise_peak 1.981 V at tt, sample 10
  (whole run on commit afd321e, 20 samples a corner).** The LDO with its
  gate lead carries 3 uA in each folding sink and 2.25 uA in each cascode
  branch, against 0.75 uA in each input device, so the sinks' and the
  mirror's mismatch reach the input multiplied by their current ratio.
  The trim bench's split of each sample's clamp read the LDO's offset at
  10.5 / 12.2 / 9.0 mV standard deviation (tt / ss_cold / ff_hot; sample
  10 at tt -24.5 mV) and the clamp's at 35.0 / 37.9 / 30.6 mV: VOUT =
  2 VREF is trimmed, so the LDO's offset moves VREF, and the clamp is
  3.09 VREF. Fix: the folding sinks at W/L 4/4 and the cascode mirror at
  12/4, four times their area at the same current density (their bias
  diodes with them). Trim bench, 20 samples a corner: the LDO's offset
  5.6 / 6.3 / 5.2 mV, the clamp's standard deviation 21.2 / 24.0 /
  19.8 mV, clamp at most 1.919 V, clamp_rise_peak at most 1.948 V; the
  start-up at ss_cold 8.78 us (8.29 us before), startup_samples 9.62 us at
  worst. The sinks at 6/6 (nine times) slowed the start-up through their
  bias node: 9.77 us at ss_cold, 6 of 20 samples over 10 us. Not kept.
  The clamp's 20 mV budget is met at ff_hot only.

## The model's turn-on and the LDO's onset brake

- **model_turn_on read 3.14 us at ss_cold (whole run on commit 7c5e78c;
  0.52 us at tt, 0.77 us at ff_hot).** From the 1 mA onset the
  transistors turned on at 14.66 us and the model at 11.52 us; from
  0.2 mA they agreed within 0.8 us. The LDO's onset brake takes its
  tail while VRECT climbs faster than about 0.17 V/us, and from 1 mA at
  ss_cold VRECT climbs at about 0.2 V/us from VREF's start (7.6 us) to
  the coarse level (9.7 us). With the brake's capacitor cut to 2 fF (dev
  run of the model bench's onset deck, ss_cold, 1 mA) the transistors
  turned on at 12.04 us, 0.52 us from the model, so the brake is the
  cause. The model's LDO settles as one lag fitted from the two onsets
  and carries no brake; at the low feed the LDO is still in dropout while
  VRECT climbs, so the two onsets alone do not separate a brake from the
  settling. Not mended (pending).
- **lim_coarse_pm read 0 at ss_cold (whole run on commit 7c5e78c).**
  Without storage at 2 mA the coarse clamp bench's second ac analysis,
  started from the first's solution, converged to another state, and the
  bench's fingerprint check refused the point. Fix: each ac from a reset
  circuit, as the bench's op is; ss_cold then reads 69.4 deg without
  storage and 11.8 deg with 8.2 nF (the figure of the pending row).

## Crossings on the present design

`make crossings`' benches at the seven crossings on commit b2a555c (run
records, seven crossings on the present design).

- **onset_hold 13.05 % at ss_cold_rclow (0.2 mA source).** VREF
  overshoots to 0.81 V at 12 us while VRECT climbs at only about
  0.07 V/us, below the rate (about 0.17 V/us) at which the LDO's onset
  brake takes its tail, so VOUT follows VREF to 1.35 V and settles before
  RDY. The brake reads VRECT's rise as the sign that the reference is not
  settled; with a slow rise and an early reference that sign is missing.
  Not mended (pending, crossings): a brake keyed to RDY or to the
  reference's own settling is the next attempt.
- **lim_pm and lim_step_damping read 0 at ss_hot_145.** With 8.2 nF and
  10 uA of shunt current the loop bench's second ac analysis converged to
  another state; an ac from a reset circuit (kept in the bench, as in the
  coarse clamp's) matched the checked state, but the step's transient
  still started elsewhere, so the bench prints no figure there. Not
  mended (pending, crossings).
- **bgr_pm 42.8 / 43.6 deg at ss_cold_rclow / ff_cold_175.** Read from
  ngspice's transient operating point, not a DC solution (next section).
  From the settled started state the bench reads 39.4 / 33.6 deg there
  (commit 02b979b). Not mended (pending, crossings).

## The bandgap loop bench's operating point

- **bgr_pm moved by up to 10 deg with a 1 % change of the load.** The
  bandgap loop bench at ss_cold read 53.63 deg with 12 kOhm on VOUT and
  48.17 deg with 11.9 kOhm, at ff_cold_175 43.62 and 33.62 deg; the loop's
  own devices kept their operating point within 0.02 %. Cause: from the
  bench's 12 hints Newton's iteration failed, and the op came from source
  stepping (11.9 kOhm: a DC solution) or from ngspice's transient
  operating point (12 kOhm). The latter's end is no DC solution: the
  limiter's coarse stack (K1 0.909 V against 0.961 V at DC, PB 264 against
  259 mV), the ready delay (RN, K) and the devices' body nodes (uV) sit
  where the transient left them, and the loop gain read 1 dB lower. The
  same deck with the transient operating point forced (`optran 0 0 0`)
  read 56.62 deg after 400 us and 56.62 deg after 4 ms, so a longer
  transient does not mend it. Row `bgr_pm_load_spread` (the two loads
  within 0.5 deg) showed it: 3.89 / 5.46 / 3.44 deg at tt / ss_cold /
  ff_hot, 10.0 deg at ff_cold_175 (commit aac467c). Fix (commit
  02b979b): each load is powered up from zero (400 us), the last values
  of 103 nodes become nodesets, and Newton's iteration converges from
  them to the DC solution, VREF and VOUT within 1.1-17 uV of the
  power-up's. With 65 nodes, without the trim switches' nodes, Newton's
  iteration failed at ff_cold_175 and the transient operating point gave
  a state with VREF at 0 (caught by the started-state check). Figures:
  bgr_pm 46.75 / 48.17 / 46.65 deg (tt / ss_cold / ff_hot), 39.4 to
  58.2 deg at the crossings, the spread at most 0.0002 deg at all ten;
  no run's log names gmin stepping, source stepping or the transient
  operating point. ngspice 45 cannot be told to skip its transient
  operating point, and a deck cannot read which way the op was found:
  the log says so ("Transient op started"), and the spread row sees a
  change of way between the two loads. The other loop benches take some or
  all of their operating points the same way (lim_loop all 43 at ss_cold);
  not mended (pending, loop_benches_op).
