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
- **Supply rejection short of the stretch goal (ldo).** 21-23 dB at 10 kHz
  against 40 dB: the Miller capacitor ties the pass gate to VOUT, so the
  rejection is about the loop gain at 10 kHz, and the zero-load output pole
  keeps the loop bandwidth near 100 kHz within the current budget. Open;
  gate-to-supply tracking of the pass device is the next attempt.

## Rectifier

- **Static gate bias did not pump (rectifier, first wiring).** With each NMOS
  gate on its stage's highest DC node and each PMOS gate on its lowest, the
  three stages could not share the voltage: at a fixed swing a stage's output
  current rises with its own voltage up to about 0.6-0.65 V (with S1 and
  VRECT held, the net current into S2 grows by about 770 uA/V as S2 rises),
  so the split is unstable, and above about 0.65 V a stage's lvt NMOS leaks
  backwards. The stable states left one stage dead: VRECT 0.75-1.17 V and
  PCE under 6 % with the match at tt, 0 dBm, 10 kOhm, whatever the sizes or
  presets. Fix: the differential drive of the differential SVC rectifier in
  De Gannes' thesis, chapter 2 (each gate on the opposite half-cell's node,
  resting at the stage's mid level and swinging in antiphase), which drives
  each device hard forward and cuts it off hard in reverse. This departs from
  the specification's sentence on gate wiring and is listed in
  signoff/pending.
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
