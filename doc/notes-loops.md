# Notes: honest loop fixtures and the coarse clamp (branch `loops`)

Schematic, ngspice, SKY130, no mismatch; `signoff sim signoff/nanoharvest.toml
BENCH --corner tt,ss_cold,ff_hot`.

## Fixtures (design review R12)

- **ldo_loop, bgr_loop, lim_loop, clamp_loop** take VREF, bias and RDY
  from an instance of `bandgap` (in bgr_loop the core itself) on the same
  VRECT, with the LDO, the limiter, the fuse bank at code 16 from VOUT and
  the top level's wire loads. No ideal reference or bias is left.
- **Started state by `.nodeset`** (the chain bench's levels: core nodes,
  start-up D 0.24 V, CD 0.9 of VRECT, RN 0, RDY high, limiter RG). `op`
  ignores `.ic`, so there are no `.ic` lines. The nodesets found the started
  state at every point and corner. Each bench checks the state anyway
  (VREF 0.55-0.65 V, RDY high, V(R1) > 20 mV; lim_loop also checks that
  the tap is within 10 mV of VREF and that the shunt current is within 5 % of
  its target). Every `ac` finds its operating point again, so each bench also
  checks that the AC's operating point is the checked one. It compares device
  currents (@...[id]) of the shunt and the reference branch, and the RDY
  buffer's input, before and after. A point that fails any check prints a
  margin of 0.
- **One copy, two injections.** The loop benches now probe one copy twice
  (Tian: first a voltage injection, then a current injection), as bgr_loop
  already did. The two-copy form needed a bandgap per copy. Check: with the
  old ideal sources the one-copy ldo_loop gives exactly the old figures
  (54.843 / 58.395 / 53.521 deg).
- **Rectifier stand-in** (benches/lim_fixture.spice, shared by lim_loop and
  clamp_loop): a current source, the output resistance chosen by vdd (25.5 k
  tt, 29.0 k ss_cold, 12.1 k ff_hot), and the rectifier's own four 7.4 pF
  MIMs. Each point corrects the feed until the shunt carries the target
  current within 2 %. The same resistance is used at the coarse level,
  although it was measured at 1.80-1.90 V.

## Margins, before (ideal sources) and after (honest)

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ldo_pm before | 54.8 | 58.4 | 53.5 |
| ldo_pm after | 53.7 | 59.9 | 49.7 |
| bgr_pm before | 61.9 | 57.4 | 63.5 |
| bgr_pm after | 62.0 | 57.5 | 63.6 |
| lim_pm before (tap break) | 79.2 | 79.0 | 80.6 |
| lim_pm after (shunt-gate break) | **14.6** | **27.9** | **14.2** |

LDO at ff_hot: the UGF rises from 140 to 167 kHz with the bandgap's real
bias. The margin is 49.7 deg at zero load, still met.

## The limiter's loop with a real bandgap

- **The tap break is no longer valid.** VREF follows VRECT through the
  bandgap, so the path VRECT -> VREF -> OTA -> shunt bypasses the tap. Broken
  at the tap, that path is a positive-feedback loop with a DC gain above 1:
  T's phase starts at 180 deg at 1 mA and rises with frequency (an open-loop
  right-half-plane pole). lim_loop now probes at the shunt-gate break
  (SGOUT/SGIN), which every path passes. That break also holds the Miller
  loop through CC, so |T| = 1 is crossed more than once. Each crossing is
  judged, and the least margin is printed.
- **Fine loop, shunt-gate break** (deg; the lowest crossing in brackets):

| Shunt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA | 14.6 (168 kHz) | 27.9 (168 kHz) | 14.2 (168 kHz) |
| 100 uA | 112.5 (2.0 MHz) | 113.7 (2.2 MHz) | 15.9 (224 kHz) |
| 1 mA | 103.9 | 103.2 | 105.2 |
| 1.5 mA | 101.6 | 101.0 | 102.7 |
| 2 mA | 100.4 | 99.8 | 101.4 |

- **The AC margins above 100 uA overstate the damping.** I stepped the
  stand-in's current by 10 % of the shunt current from the same started
  state (a `build/` deck, not committed) and measured the decay per cycle.
  The equivalent margin is the second-order relation between damping and
  margin:

| Shunt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA | 167 kHz, zeta 0.064 (~7 deg) | 161 kHz, 0.119 (~14) | 166 kHz, 0.059 (~7) |
| 100 uA | 214 kHz, 0.079 (~9) | 201 kHz, 0.165 (~19) | 218 kHz, 0.016 (~2) |
| 1 mA | 223 kHz, 0.100 (~11) | 156 kHz, 0.245 (~27) | 230 kHz, 0.034 (~4) |
| 2 mA | 225 kHz, 0.106 (~12) | 210 kHz, 0.191 (~22) | 233 kHz, 0.045 (~5) |

  The ring sits at the bandgap's own crossover (bgr_loop UGF 180-205 kHz).
  There, VREF's response to VRECT approaches the divider ratio (0.324), so
  the tap and VREF paths cancel. T has a lightly damped pair of zeros at about
  220 kHz (a dip to about 2 dB at tt, 100 uA). With |T| large, the
  closed-loop poles move onto those zeros. They never show as a crossing of
  |T| = 1, so **lim_pm_high reads about 100 deg and passes, but the loop
  rings at 1-2 mA too.** Ways out, for the limiter's and the bandgap's
  owners: filter VREF at the limiter's input well below 200 kHz (an RC
  inside the limiter), lower the limiter's fine-loop bandwidth well below
  the bandgap's, or raise the bandgap's supply rejection near its crossover.
  Ideal VREF with the 25.5 k stand-in gave 48.8 / 72.6 / 82.5 deg
  (10 uA / 100 uA / 1 mA, tap break, tt), so most of the fall comes from
  the bandgap's interaction.

## Coarse clamp (RDY low), row lim_coarse_pm

- clamp_loop: the same fixture with the limiter's RDY held at VSS while the
  bandgap runs started. RDY low with a started core exists only during the
  ready delay, which is a transient, so it cannot be a DC state of the
  bandgap. RG is empty and PD1 is bypassed. Coarse level: 1.673-1.677 V tt,
  1.828-1.831 V ss_cold, 1.472-1.477 V ff_hot.
- Margin, deg: tt 49.6 / 100.5 / 102.2 / 99.4, ss_cold 46.3 / 99.1 / 101.4 /
  98.7, ff_hot 65.8 / 102.8 / 103.8 / 100.6 (10 uA / 100 uA / 1 mA / 2 mA).
  Met everywhere; the least is 46.3 deg at ss_cold, 10 uA. The OTA is cut
  off, so the VREF path is absent. The transient check was not run on the
  coarse clamp.

## Shunt reach, row lim_shunt_reach

VRECT held at 1.85 V, the tap at the OTA 0.1 V above its own, RDY from the
bandgap: 18.0 mA tt, 19.1 mA ss_cold, 11.6 mA ff_hot (gate 1.25, 1.26,
1.10 V through the RDY switch). At least 2.5 mA at every corner.

## Seconds per bench (one corner at a time, tt / ss_cold / ff_hot)

lim_loop 21.8 / 22.8 / 22.0 s, clamp_loop 11.2 / 11.8 / 12.0 s, ldo_loop
13.5 / 12.8 / 14.3 s, bgr_loop 3.4 / 3.3 / 3.4 s.

# Notes: the limiter's fine loop with the real bandgap (branch `limloop`)

Schematic limiter, bandgap and LDO; every macro bench with the extracted
rectifier. `signoff sim signoff/nanoharvest.toml BENCH --corner C --samples 0`.

## The step check, row lim_step_damping

lim_loop now steps the stand-in's current by 10 % of the shunt current from
the checked started state at every point (10 uA to 2 mA) and follows VRECT
for 40 us. The extrema are found with a hysteresis of 2 % of the first
excursion. The largest ratio of neighbouring swings gives the damping ratio
of the lightest ring (with only two extrema, the distances from the final
level are used). A damping ratio of 0.42 is a 45 deg margin, a ring that
falls to 23 % each half period, and that is the row's limit. On the first
cut the check reads the figures of the earlier hand-made step: tt 0.060 /
0.080 / 0.099 / 0.103 / 0.105 (10 uA / 100 uA / 1 / 1.5 / 2 mA), ring 167-225
kHz; ff_hot 0.055 / 0.017 / 0.032 / 0.038 / 0.044; ss_cold 0.119 / 0.165 /
0.186 / 0.189 / 0.191. The row replaces lim_pm_high: the AC margin at 1-2 mA
cannot see a ring that sits on a pair of zeros of T where |T| stays above 1,
and the step covers 10 uA to 2 mA. The AC margins at 1.5 and 2 mA are still
printed.

clamp_loop wires the limiter's RDY to VSS and leaves the bandgap's RDY on
its wire load. The resistor switches are gone from the fixture, and each
bench places the limiter itself.

## Attempts

1. **RC low-pass on VREF at the OTA, ~10 kHz** (10 x 0.35 x 200 um
   res_high_po, ~1.9 MOhm, and an 8 pF MIM), bypassed by a PMOS with its
   gate on RDY so that it had settled at the hand-over. The loop was fine:
   lim_pm 65.7 / 67.3 / 70.1 deg (tt / ss_cold / ff_hot), damping 0.63 /
   0.65 / 0.66, and with an added VREF path of 0.35 above 50 kHz, 200 kHz or
   1 MHz the damping stayed at or above 0.63. But the bypass put 8 pF on VREF
   while RDY is low: startup at ss_cold 62.7 us, onset_reach 4.08 %,
   lim_coarse_pm 43.7 deg at tt (the bandgap loaded). Set aside.
2. **The same filter without a bypass, ~50 kHz** (1.5 MOhm, 2 pF). lim_pm
   70.3 / 70.3 deg (tt / ss_cold), damping 0.69 / 0.73. Startup at ss_cold
   19.1 us. The filter's charging current comes from VREF, whose output
   resistance is about R3 (~600 kOhm): 23 nA already pulls it 10 mV low for
   several microseconds. With 3.7 MOhm and 0.5 pF startup read 11.5 us, with
   7.5 MOhm and 0.25 pF 11.3 us (9.5 us before). No RC on VREF that settles
   before RDY leaves startup's 0.5 us of margin. Set aside.
3. **A lead across the divider's upper string, and CC raised.** A MIM from
   VRECT to the tap makes the tap follow VRECT at ~1 above ~50 kHz instead
   of 0.324, so the tap's path stays larger than VREF's at any crossover of
   the bandgap. The fine loop's gain near its crossover rises with it, so it
   needs more Miller capacitance. Variants, all at the real fixture:
   - 10.5 pF lead, CC 3 pF: lim_pm 82.4 / 82.6 / 80.0, damping 0.48 / 0.52
     / 0.48, lim_coarse_pm 75.9 at tt. Startup at ss_cold 10.19 us, missed:
     CC lifts the shunt's gate with VRECT during the 1 us ramp, and XPD
     empties it slowly, so the shunt drags VRECT through the bench's 10 Ohm.
   - 10.5 pF lead, CC 1 pF: damping 0.43 / 0.49 / 0.41 (ff_hot missed).
   - 10.5 pF lead, CC 1 pF plus 2 pF from the OTA output to VRECT: loop as
     with 3 pF and startup 9.58 us, but at RDY the OTA output (low while RDY
     is low) shares its charge with the shunt's gate. onset_dc at ss_cold:
     peak 1.885 V, onset_reach 1.83 %, onset_hold 21 %.
   - 10.5 pF lead with 4.5 pF from the tap to VSS (high-frequency tap gain
     0.7), CC 2 pF: damping 0.33 (tt), 0.32 (ff_hot). The tap's gain must
     stay near 1, because today's VREF follows VRECT at up to 0.36.
   - **Kept: 8.4 pF lead (64 x 64 um, zero ~15 kHz, pole ~46 kHz), CC 2 pF
     (31 x 31 um, was 22 x 22 um).**

## Robustness to the bandgap's rework (build/ decks, not committed)

In a copy of lim_loop the limiter's VREF was the bandgap's VREF through a
1 mHz low-pass (its DC level alone) plus a band-pass from VRECT of Q 0.5 and
peak k at f (today's bandgap is close to k 0.36 at 400 kHz). Ideal elements,
tt, least damping over 10 uA, 100 uA and 2 mA:

| Limiter | 50 kHz, 0.36 | 50 kHz, 0.5 | 200 kHz, 0.36 | 1 MHz, 0.36 | 1 MHz, 0.5 |
|---|---|---|---|---|---|
| first cut | -0.09 (grows) | -0.42 | -0.04 | 0.30 | 0.13 |
| 6.4 pF lead, CC 1 pF | -0.54 | -0.32 | 0.67 | 0.33 | 0.28 |
| 10.5 pF lead, CC 3 pF | 1 (no ring) | 0.70 | 0.56 | not run | 0.51 |
| 6.4 pF lead, CC 2 pF | -0.39 | | | 0.50 | |
| 10.5 pF lead, CC 2 pF | 0.65 | | | 0.42 | |
| **8.4 pF lead, CC 2 pF** | **0.64** | | | **0.47** | |

The kept limiter holds 0.47 or more for a bandgap as strong as today's at
50 kHz to 1 MHz. A bandgap whose VREF follows VRECT by 0.5 at 50 kHz would
need the 3 pF of CC that startup cannot take (see attempt 3).

## Figures, kept limiter (before: the first cut with the same benches)

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| lim_pm, deg (10 uA / 100 uA / 1 mA) | 78.9 / 115.9 / 99.8 | 76.2 / 116.0 / 99.6 | 85.6 / 114.5 / 100.3 |
| lim_pm before | 14.6 / 112.5 / 103.9 | 27.9 / 113.7 / 103.2 | 14.2 / 15.9 / 105.2 |
| AC at 1.5 / 2 mA (printed) | 98.1 / 97.3 | 97.9 / 97.1 | 98.6 / 97.7 |
| lim_step_damping (10 uA / 100 uA / 1 / 1.5 / 2 mA) | 0.474 / 0.649 / 0.706 / 0.709 / 0.708 | 0.507 / 0.656 / 0.713 / 0.719 / 0.721 | 0.475 / 0.653 / 0.698 / 0.689 / 0.675 |
| ring, kHz | 217-250 | 205-248 | 214-250 |
| lim_shunt_reach, mA | 18.0 | 19.1 | 11.6 |
| lim_coarse_pm, deg | 65.6 (49.6) | 59.4 (46.3) | 84.7 (65.8) |
| onset_peak, V | 1.855 (1.855) | 1.847 (1.855) | 1.847 (1.847) |
| onset_reach, % | 0.23 (0.22) | 0.41 (0.06) | 0.86 (0.79) |
| onset_hold, % (pending) | 4.14 (6.07) | 5.57 (10.45) | 1.999 (1.999) |
| startup, us | 7.53 (7.37) | 9.90 (9.54) | 6.38 (6.39) |
| startup_slow, % | 0.0002 | 0.0002 | 0.0003 |
| chain, % / VRECT max, V | 0.124 (0.132) / 1.853 | not run | not run |
| iq, uA | 20.1 | | |

Startup at ss_cold keeps 0.1 us of margin. The shunt's gate is lifted by CC
during the 1 us ramp until XPD empties it; a stronger or faster sink while
RDY is low would give that margin back and would allow the 3 pF of the
robust variant.

Area: 4096 um2 of MIM for the lead and 477 um2 more for CC. Both are MIM
(metal 3 to the capacitor top plate), so they can sit over the divider's
resistors (37 units of 0.35 x 50 um).

## Seconds per bench (one corner at a time, two runs side by side)

lim_loop 42.9 / 39.0 / 39.0 s (tt / ss_cold / ff_hot; was 21.8-22.8 s
before the step check), clamp_loop 13.0 / 15.0 / 13.5 s, onset_dc 36.7 /
35.7 / 43.6 s, startup 23.2 / 24.3 / 16.7 s, startup_slow 12.5 / 13.2 /
12.1 s, iq 19.2 s and chain 40.2 s at tt.
