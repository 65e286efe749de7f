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
