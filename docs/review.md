# Design review record

The first design review of the plan raised eight findings, R1 to R8. This
table names, for each, what the design does, the run or test that shows it
and its status now. The second review's six cases are answered in
"Design review: cases that held". Figures are from the schematic (ngspice, SKY130
models, no layout extracted) unless a line says otherwise; "whole run" is
`signoff run signoff/nanoharvest.toml` on the sources of the README's
results table (commit 94a266b).

| | Finding | What the design does | Shown by | Status |
|---|---|---|---|---|
| R1 | Carrier onset: no bias or reference for the limiter | Coarse clamp that needs no bias or reference, with one stack element bypassed while RDY is low (1.47 V ff_hot, 1.67 V tt, 1.83 V ss_cold; operating points of the limiter alone, 10 uA-1 mA); the OTA reaches the shunt only through an RDY switch; RDY rises a delay (1 pF, core-current copy) after the start-up releases | Rows `onset_peak`, `onset_reach` (whole run: macro from zero, rectifier output as a 1 mA or 0.2 mA source, every corner): peak 1.84 V worst (ss_cold), VOUT within 0.79 % of 1.20 V at 45-50 us worst (ff_hot); `make onset` (carrier from zero at +3 dBm, every corner), recorded below | Met in CI on the current-source onset; the carrier onset itself is outside CI (pending list, `onset_rf`) |
| R2 | Trim drivers on VOUT move VREF when VOUT is low | Drivers on VRECT; pins through ratioed level shifters with pull-downs, so an unpowered pin reads 0 | `trim_dc` prints `vref_vout0_mv` (VREF with VOUT held at 0 less VREF at code 0): 0 mV at every corner (whole run); `startup` at code 31 (`signoff sim signoff/nanoharvest.toml startup --corner tt --at code_typ=31`): VOUT peak 1.306 V, equal to its final value, VRECT peak 1.599 V | Handled |
| R3 | Bandgap off state is a line of equilibria | Release on V(R1) = VB - VC above a PTAT threshold; kick as a current into node A (about 1 uA) plus a bias-free trickle into the op-amp's bias; re-arms on any loss of V(R1) | `startup_slow` and `startup_offset` (+-3 mV, -20 C) at every corner (whole run); `make brownout` at tt, ss_cold, ff_hot (`--corner` each): RDY falls in the dip and returns, VOUT 110 us after the dip within 0.03 % of its started value; the trim bench starts every reading from a ramp | Handled |
| R4 | No budget for the untrimmed corner shift | One res_high_po unit (0.69 x 60 um) for R1, R2, R3 and trim; long mirrors; the code chosen at typical is used at every corner | `chain` at ss_cold and ff_hot (0.021 % and 0.71 %), `dropout` (1.188 V worst, ff_hot), the trim bench's VOUT before trim over its 20 samples (sigma 2.2 % at tt, 2.3 % ss_cold, 2.0 % ff_hot; extremes -8.1 % and +2.4 %); `bgr_loop` prints the op-amp's systematic offset at the loop's operating point: -0.43 mV tt, -0.60 mV ss_cold, -0.32 mV ff_hot, a drift of 0.28 mV | Handled (drift within its 0.3 mV budget) |
| R5 | Trim reach and gate sizing | Step 7.2 mV (0.6 % of VOUT) at code 16; NMOS gates w=48 driven from VRECT | `trim_dc` rows at every corner (whole run): reach 9.69 % down, 9.06 % up, nodes 0.113 V, on-resistance 0.57 % of a step | Handled |
| R6 | Chain bench would measure its presets | Presets from a DC solution of the same netlist in the deck (rectifier as its settled output current, storage nodes at their settled share); the bench reports 100 % if the preset is not the regulating state (RDY low or VREF off 0.55-0.65 V) | `chain` prints the VRECT and VOUT slopes over the window (whole run): tt -0.0004 / +0.0001 V/us, ss_cold -0.0009 / +0.0007 V/us, ff_hot -0.0005 / -0.0012 V/us, that is at most 0.4 mV of VOUT over the 0.33 us window | Handled |
| R7 | L-match topology and loss | Series inductor at the source, shunt capacitor across the rectifier, tuned once at tt by benches/tune_lmatch.py (`make tune-lmatch`) | `pce` prints Rin and match loss: Rin 923 Ohm, loss 19.0 % at tt (1009 Ohm, 21.8 % ss_cold; 892 Ohm, 18.1 % ff_hot) | Met (PCE 66.6 % at tt, 61.6 % worst); Rin is above the 300 Ohm aim, so the loss is above its 12-14 % budget |
| R8 | CI time | Benches measured one at a time (`make minutes`), table below; the model bench is not built yet | `make minutes` and the whole run's time | Handled for the benches built; the model's time is pending |

## Crossed corners (`make crossings`, outside CI)

The plan's crossed corners, once, no mismatch (benches/crossings.toml:
ss_cold with R and C low, ff_hot with R and C high, ff_hot at 1.45 V), on
the sources of commit 94a266b: every row built is met at each of them but
the stretch goal `psrr_stretch` (20.9-23.0 dB), and `chain` at
ss_cold_rclow, whose preset fell to ngspice's transient fallback with RDY
low; the chain bench now tries its presets in turn (design notes, chain
presets) and reads 0.27 % there (`signoff sim benches/crossings.toml chain
--corner ss_cold_rclow`). Worst figures of the others: chain 0.71 %
(ff_hot), VRECT 1.855 V, startup 9.48 us (ff_hot_rchigh), dropout 1.188 V,
iq 23.6 uA, LDO phase margin 52.1 degrees, bandgap phase margin 47.2
degrees (ss_cold_rclow: the thinnest margin seen, after the mirror units
grew), onset peak 1.840 V. An earlier run of these corners on commit
0e12dad read iq at 10-13.5 mA at both ff crossings, because the bench then
read at 40-50 us while its 1.6 V, 10 Ohm supply was still held by the
RDY-low clamp; it now reads at 140-150 us.

## Carrier onset from zero (`make onset`, outside CI)

The whole macro from zero with a +3 dBm carrier switched on at t = 0
(L-match, 50 Ohm source, 100 uA + 100 pF, code 16), 120 us at 25 steps a
cycle, no preset (`make onset`; rows onset_rf_peak and onset_rf_reach of
benches/outside_ci.toml, both met), on the sources of commit 94a266b; about
67 minutes for the three corners side by side:

| Corner | Peak VRECT | RDY at | Turn-on (VOUT within 2 % of 1.20 V from) | VRECT at 115-120 us | VOUT at 115-120 us |
|---|---|---|---|---|---|
| tt | 1.818 V | 14.9 us | 17.4 us | 1.806 V (hand-over still climbing) | 1.2060 V (+0.50 %) |
| ss_cold | 1.833 V (coarse clamp, before RDY) | 22.9 us | 25.6 us | 1.720 V (coarse level dipped at RDY) | 1.2000 V (0.00 %) |
| ff_hot | 1.845 V | 9.9 us | 7.4 us | 1.842 V | 1.1915 V (-0.71 %) |

VOUT's highest value over the run was 1.210 V (tt, ff_hot) and 1.206 V
(ss_cold). An earlier run on commit 0e12dad (before the bandgap's mirrors
grew and RDY's capacitor) gave the same picture within 3 mV and 0.5 us.

## Minutes per bench (`make minutes`)

Wall time of each bench alone at the three corners (`make minutes`, one
bench at a time, signoff running each bench's corners and samples side by
side on this 8-core machine while three onset runs took three of the
cores; 2026-12-24, sources of commit 94a266b with the chain's preset
retries of commit 3a6eecc):

| Bench | Seconds | Bench | Seconds |
|---|---|---|---|
| pce | 4 | iq | 10 |
| chain | 22 | ldo_loop | 3 |
| startup | 8 | bgr_loop | 1 |
| startup_slow | 7 | lim_loop | 2 |
| startup_offset | 14 | psrr | 1 |
| onset_dc | 6 | trim_dc | 6 |
| dropout | 4 | trim (60 samples) | 351 |

The trim bench is the longest: each of its 60 runs trims from a 150 us
staircase, waiting for the limiter's hand-over. The whole run in CI
(`.ci/run` in a fresh clone of commit 3a6eecc, pytest included, with its
planted fault) took 7.9 minutes, with three other runs on the machine. The
model bench, the one the plan expected to be longest, is not built yet.
