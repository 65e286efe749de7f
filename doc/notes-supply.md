# Notes: supply rejection, line regulation, trim bench, bandgap by hand

Figures are from the schematic (ngspice, SKY130 models), branch `supply`.

## Bandgap by hand

- The bandgap is now written by hand; the generator is gone. Long strings of
  the resistor unit are series subcircuits of 2, 4 or 6 units
  (`bandgap_units2/4/6`), instanced in the order the generator wrote them.
  The op-amp's load and zero strings became `bgr_opamp_load6` and
  `bgr_opamp_zero4`. `trim_dc` and `startup` at tt, `bgr_loop` and
  `ldo_loop` at tt, and two mismatch samples of `trim` at tt gave the same
  figures to the last digit before and after (the mismatch draws fall in the
  same order).

## Supply rejection of the whole macro (R10)

- **The bench now drives the macro.** `psrr` feeds the whole macro's VRECT
  (rectifier idle, RF ports to ground through 25 Ohm each; bandgap, limiter,
  LDO, 100 pF, 100 uA) through 1 Ohm with 1 V of AC, and prints no figure
  unless the operating point is the started one (VREF 0.55-0.65 V, V(R1)
  above 20 mV, RDY above 0.9 VRECT). Checked by moving the accepted VREF
  window: the row then reads "not measured".
- Before (Miller capacitor on the pass gate, the op-amp of the first cut):

  | corner | 1 kHz | 10 kHz | 100 kHz | worst 10k-1M | VRECT to VREF, 10 kHz |
  |---|---|---|---|---|---|
  | tt | 37.0 | 18.3 | 0.6 | -1.0 | 32.2 |
  | ss_cold | 33.5 | 15.9 | -0.9 | -1.8 | 29.2 |
  | ff_hot | 38.5 | 20.1 | 1.7 | -0.6 | 34.0 |

### Three attempts at 40 dB at 10 kHz (psrr_stretch)

Each path needs 47 dB at VOUT (two in-phase paths of 46 dB give 39.98 dB),
so VREF itself needs about 53 dB (VOUT = 2 VREF).

1. **Cascode compensation in the LDO (kept).** The 7.2 pF capacitor moved
   from GATE-VOUT to N1-VOUT (the source of the cascode that drives GATE).
   The LDO alone (ideal VREF) went from 21-23 dB to 51.3 (tt), 42.0
   (ss_cold), 53.1 dB (ff_hot) at 10 kHz; its phase margin rose from 55 to
   95-97 degrees. The macro: 25.8 / 22.5 / 27.7 dB at 10 kHz (tt / ss_cold
   / ff_hot); 1 kHz 41.2 / 36.1 / 42.3; 100 kHz 8.3 / 5.8 / 9.6; worst to
   1 MHz 6.5 / 4.5 / 7.0; VREF path unchanged (32.2 / 29.2 / 34.0). The
   reference now limits the macro. **But `startup` missed at ss_cold
   (11.6 us; 9.6 us at tt).** With the phase margin this high the capacitor
   could shrink: at 3.6 pF `startup` reads 5.7 / 6.4 / 5.3 us, `ldo_pm`
   92.9 / 93.4 / 92.0 degrees, the macro 26.0 / 22.8 / 27.8 dB at 10 kHz
   (1 kHz 41.2 / 36.2 / 42.3; 100 kHz 7.0 / 4.1 / 8.6; worst 3.2 / 1.2 /
   4.0). Kept at 3.6 pF. The planted fault (a dropped digit, 0.36 pF) still
   fails `ldo_pm` (16.5 / 20.3 / 15.2 degrees).
2. **Op-amp output as a current into a PMOS diode (reverted).** The op-amp's
   second stage fed an NMOS mirror that pulls on a diode of the core's
   mirror unit, so the gate bus sits one VSG below VRECT and follows it; the
   pair's inputs swapped to keep the sense; a 5 pF dominant-pole capacitor
   on the first stage's output. VREF path 45.6 / 45.5 / 45.1 dB, macro
   38.5 / 35.2 / 38.5 dB at 10 kHz (1 kHz 41.7 / 42.1 / 40.1; 100 kHz
   23.1 / 19.3 / 24.5; worst 19.3 / 17.4 / 19.1), bandgap phase margin
   68 / 71 / 67 degrees, but `startup` at tt 31.1 us (RDY at 36 us): with
   no current the new output rests at VRECT, mirrors off, and the 0.25 uA
   tail slews the 5 pF slowly. The DC line sensitivity of VREF did not
   improve (3.5 mV/V at ss_cold): see line regulation.
3. **Attempt 2 with 2 pF (reverted).** Macro 40.0 / 37.3 / 39.3 dB at
   10 kHz (VREF path 47.0 / 49.1 / 45.8; 1 kHz 41.8 / 42.2 / 40.1; 100 kHz
   26.7 / 22.0 / 27.9; worst 18.4 / 17.0 / 17.8), but the bandgap phase
   margin fell to 42.8 / 45.9 / 41.7 degrees (`bgr_pm` missed at tt and
   ff_hot) and `startup` read 19.2 us at tt.

Kept: attempt 1. The stretch row stays missed; the next step is an op-amp
output stage that follows VRECT (attempt 2) with a start-up that does not
wait for its slewing, for example a second-stage current that is not zero
while the core is off.

## Line regulation and the trim staircase (R11)

- **Seen:** trimmed samples at ss_cold read 38-54 mV/V over VRECT
  1.45-1.75 V on 10 us levels. **Cause: settling.** A step of 0.15 V in 1 us
  lifts VOUT by about 0.1 V (and VREF by 40 mV); VOUT takes 20-40 us to
  return within 0.1 mV at ss, 85 C, and the limiter's shunt draws about
  2 mA through the tester's 10 Ohm for 10 us after the step. Sample 1 at
  85 C read 1.1895, 1.1893, 1.2051 V on 10 us levels, 1.1895, 1.1913,
  1.1927 V settled. **Fix:** later levels last 50 us; every window prints
  VOUT's slope (under 0.1 uV/us in the sweep).
- **The first level was not settled either (code 0, ss_cold).** At code 0
  the limiter held VRECT at 1.53 V (the tester's 1.6 V through 10 Ohm)
  until 150 us, its hand-over still climbing; the 150 us reading was
  5.2 mV above the settled one, which misjudges bit 4's step by 5 %. Fix:
  the first level lasts 220 us (slope at code 0 under 0.01 uV/us). One
  ss_cold sample's code moved from 14 to 15.
- **Settled, the line sensitivity is real and stays over its 3 mV/V
  budget:** 7.2-10.7 mV/V over the samples run (two a corner). It is the
  reference's: VOUT moves as 2 VREF, and VREF moves 3.4 mV/V (ss_cold,
  -20 C, no mismatch). The op-amp's input difference VA - VB changes by
  0.22 mV over the 0.3 V, amplified by R3/R1 = 5.1 onto VREF. Two causes:
  the second stage's resistor load to VSS, so the gate bus can follow
  VRECT only through a change at the input (finite gain), and the
  first stage's tail, whose bias-free trickle grows with VRECT (VSG of the
  mirror load up 31 mV over the span, cold). Attempt 2 removed the first
  and left the second (3.5 mV/V on VREF). Not mended; the fix is a tail
  that does not grow with VRECT together with attempt 2's output stage.

## Clamp under mismatch (R12, R14)

- Each trimmed sample is fed 1 mA from zero into VRECT and its storage
  (tester disconnected), then 2 mA, at its code and the corner's
  temperature; VRECT is read at 256-260 us and 296-300 us, RDY checked high.
- **Switching from the tester to the feed at once knocked the reference
  out (seen at ss_cold).** VRECT jumped 0.25 V in under 1 us, RDY fell and
  the limiter went back to its coarse clamp; the reading depended on where
  the hand-over was. Fix: the feed starts the macro from zero, as the
  rectifier does; VRECT then settles within 10 uV by 250 us at ss_cold.
- **The limiter rings after the step from 1 to 2 mA** (limiter, outside
  this part): at ff_hot a 225 kHz ring decaying with about 25 us, still
  +-1.2 mV 100 us later; the first peak reaches 1.91-1.954 V (ff_hot,
  above 1.95 V in sample 2), 1.89-1.93 V (ss_cold), 1.90-1.94 V (tt), two
  samples a corner. The bench prints it as
  `vrect_clamp_step_peak_v`. The feed steps by 1 mA in 100 ns, harsher
  than a carrier's change, but the margin to 1.95 V is small.
