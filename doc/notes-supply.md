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

## Line regulation: three attempts, none kept (R11, R15)

Figures from the schematic. "DC line" is VOUT's slope over VRECT 1.45-1.75 V
from a DC sweep of the started macro, no mismatch, at the corner's
temperature (a probe deck, not a bench); "trimmed" is the `trim` bench's
`line_mv_per_v` over samples 1-5 of each corner (worst of -20, 27, 85 C).
Samples are not the same parts from one netlist to the next: a device added
or removed shifts the order of the mismatch draws. Kept design (the first
cut's op-amp and LDO): DC line 7.4 (ss_cold), 7.3 (tt), 10.5 mV/V (ff_hot);
trimmed 7.2-11.5 mV/V (two samples a corner).

1. **Op-amp output as a current into a diode of the mirror unit.** The
   second stage (two units of M3, 0.5 uA) feeds an NMOS 1:2 mirror that
   pulls 1 uA out of a PMOS diode of the core's mirror unit, which is the
   gate bus: it sits one VSG below VRECT and follows it. The pair's inputs
   swapped to keep the sense. A bias-free trickle, taken away by a copy of
   the op-amp's bias once the core runs, is the start aid. DC line
   -0.63 / -0.05 / +1.84 mV/V (ss_cold / tt / ff_hot); systematic offset
   0.04 mV (was -0.43); loop gain 38.7-40.4 dB (was 52). With 5 pF and 8
   zero units from X to VSS: bgr_pm 110.5 deg at tt, but `startup` 11.8 us
   at tt (X starts at VSS, the core runs at full current, VOUT 1.59 V, and
   X slews back on the tail). With the capacitor to VDD: 75.5 us at tt (the
   trickle into the second stage brings the core to about 15 % and its tail
   slews X from VDD at 8 mV/us); adding a pull of X gated by the trickle
   node: 16.3 us, the core overshoots and falls back to the off line once,
   since the zero resistor lets X spring back toward the capacitor's node.
2. **Compensation split between VDD and VSS.** 0.9 pF to each rail through
   the zero resistor puts X near VDD/2 at power-up: `startup`
   4.9 / 7.5 / 3.6 us, bgr_pm 74 / 77 / 69 deg, DC line as in 1, but VDD
   reaches the second stage through the half to VSS: psrr at 10 kHz
   18.8 / 17.3 / 19.9 dB (VREF path 24.9 / 23.5 / 26.0 dB).
3. **Compensation to VDD, the trickle pulling the compensation node, LDO
   tail.** 1.8 pF from X through 8 zero units to VDD; the trickle (0.2-0.55
   uA) lifts a node TK that gates two w=0.5 l=20 NMOS in series pulling the
   compensation node down while the core is off; four copies of the
   op-amp's bias hold TK at 10-36 mV in regulation. (A single l=20 pull:
   startup 6.3 / 7.3 / 5.3 us with VOUT peaking at 1.34-1.40 V; pulling to
   the second stage's diode instead of VSS: no overshoot, 9.9 us at
   ss_cold; a capacitor to a diode-referenced node oscillated.)
   - Trimmed samples then read 2.0-4.9 (tt), 2.2-9.3 (ss_cold), 2.2-4.5
     mV/V (ff_hot). **Cause: the LDO.** In ss_cold sample 5 (code 14,
     -20 C) VREF moved -0.6 mV/V and VOUT 9.3 mV/V, most of it between
     1.45 and 1.5 V: the LDO's tail (lvt W/L 2/2) sat at the edge of
     saturation (VSD 0.18 V at 1.45 V) and its current grew with VRECT, so
     the folding sinks' mismatch, referred through the pair's gm, moved
     VOUT; the pair's bulk on VRECT added 55 mV of VSG over the span.
     **Fix tried:** bias and tail units W/L 8/4, pair W/L 20/1 with its
     bulk on the tail (that sample 1.0 mV/V).
   - With both: trimmed 1.46-2.24 (tt), 1.36-2.23 (ss_cold), -2.10-2.61
     mV/V (ff_hot); `startup` 6.9 / 8.0 / 5.7 us (VOUT peak 1.27-1.31 V);
     startup_slow, startup_offset, dropout, iq (21.1 uA), trim_dc met;
     bgr_pm 74.6 / 77.4 / 70.0 deg; ldo_pm 92.1 / 92.9 / 90.9 deg; psrr at
     10 kHz 42.1 / 39.0 / 43.8 dB (1 kHz 62.1 / 55.7 / 58.7; 100 kHz
     23.2 / 20.6 / 24.5; worst 17.7 / 17.3 / 16.5; VREF path
     49.2 / 46.4 / 50.8); trim row 0.78 % worst, clamp 1.84-1.90 V.
   - **Not kept: two binding rows.** `chain` at ss_cold: the run settled in
     a second operating point, VREF 1.19 V, VOUT 2.38 V, VRECT 2.53 V, held
     for all 300 cycles (tt and ff_hot met). `onset_peak` at ss_cold
     1.9466 V against 1.95 V (first cut 1.854 V): the start aid pulls X
     past its level while VRECT already sits at the coarse clamp, VREF
     overshoots to 1.21 V and VRECT rings over the clamp. The pull's length
     moves it between 1.945 and 2.06 V.
   - **A 1 to 2 mA step into the clamp reset RDY** (ss_cold sample 2): VRECT
     rose to 2.05 V and fell 0.2 V within 1 us; the gate bus, following
     through its diode with a lag, starved the core, the kick fired and RDY
     fell for 20 us, so the limiter went back to its coarse clamp (VRECT
     1.73 V at 2 mA, still climbing 16 uV/us in its window). 1 pF from the
     gate bus to VRECT removed it (VRECT settles at 1.904 V) but raised
     `onset_peak` at ss_cold to 2.06 V.
   - The LDO change alone, with the first cut's op-amp, also moved
     `onset_peak` at ss_cold to 1.981 V, so it is not kept either.

Kept: the first cut (op-amp and LDO unchanged). The line row stays on the
pending list. The next step is a start aid that brings the second stage to
its level without overshoot (so that `onset_peak` keeps its margin),
checked against a second operating point from `chain`'s preset, and the
LDO's tail change checked together with the limiter's hand-over.
