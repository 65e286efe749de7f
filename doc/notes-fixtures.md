# Notes: loop fixtures, the coarse clamp, the hand-over

Figures are from the schematic (ngspice, SKY130 models), run with
`signoff sim`, no mismatch.

## Limiter hand-over: VOUT leaves its band at RDY (open)

- **Seen.** onset_dc now runs for 200 us and prints the worst
  |VOUT - 1.20 V| from VOUT's first entry into its 2 % band (row
  `onset_hold`). With the limiter as it stands: 6.07 % at tt, 10.45 % at
  ss_cold (0.2 mA source; 5.76 % and 9.90 % at 1 mA); ff_hot is within the
  band (1.34 % worst from RDY on). VOUT is in band 7-11 us after power-up,
  then falls at RDY.
- **Cause.** At RDY the coarse sink on the shunt gate (XPD, fed by XBP) is
  cut at once and the OTA's sink, at most its 1 uA tail, takes over. The
  coarse sink is stronger (about 1.3 uA at tt, more at ss_cold), so the
  coarse level drops 0.09 V (tt) to 0.17 V (ss_cold) within about 1 us.
  VREF follows a fast VRECT step (0.5992 to 0.5829 V at tt), and VOUT with
  it, to 1.13 V.
- **Attempt kept aside** (`build` copy only, not committed): every step
  follows RG. An inverter RDYB empties RG; the OTA switch is an lvt nfet
  (w=8 l=0.5) on RG, so the OTA's sink comes in in weak inversion, plus a pfet
  on RG inverted (RGB) to pass the OTA's high levels; XBP's gate on RG, so
  the coarse sink fades as RG rises. onset_dc: VOUT stayed in band at tt,
  ss_cold and ff_hot, both sources (`onset_hold` 1.998 %, just under 2 % by
  construction: the figure includes the entry point); worst from RDY on
  0.83 % tt, 0.51 % ss_cold. VRECT fell to 1.41 V at ff_hot and 1.40 V at ss
  85 C during the fade. But `startup` at ff_hot read 51.9 us: with the
  1.6 V, 10 Ohm supply VOUT rose to 1.2164 V (+2.24 % on 1.1897 V) at 51 us
  as the OTA's sink came in. Reverted, so `startup` is met again (9.54 us
  worst, ss_cold).
- **Dead ends on the way.** (a) An nfet switch on a slowly rising RG cannot
  lift the shunt gate: once the bypass let go, VRECT ran to 2.15 V. (b) A
  series pfet (w=1 l=0.15) that cuts XBP late left the coarse sink
  stronger than the OTA's 1 uA source: VRECT overshot to 2.01 V. (c) The
  same pfet weaker (w=0.5 or 1, l=1) cut the sink within 4-8 us, which
  dropped VRECT by 40-65 mV quickly and VOUT to 1.149-1.164 V. (d) Scaling
  XPD and MP2 down 4x lowered the ff_hot coarse level to 1.35 V.
- **Next.** The step is the ratio of the two sinks on the shunt gate.
  Ways out: an OTA tail that comes in slowly with RG (a current, not a
  switch, so no edge), or a coarse sink that is a copy of the OTA's tail
  current while RDY is high. Either must keep `startup` at ff_hot, where
  the stiff 10 Ohm supply sits above the coarse level.

## Rectifier output resistance at the clamp

- Rectifier and L-match alone at +3 dBm, VRECT held by a source at 1.80 V
  and at 1.90 V, S1 and S2 preset, mean current over cycles 801-900 (the
  same as over 201-300 at tt, so settled). Mean output current 548.6 and
  544.7 uA at tt, 512.8 and 509.3 uA at ss_cold, 581.9 and 573.7 uA at
  ff_hot. dV/dI: **25.5 kOhm tt, 29.0 kOhm ss_cold, 12.1 kOhm ff_hot**
  (schematic). The loop benches' stand-in still uses 10 kOhm (see below).

## Honest loop fixtures (not done)

- A lim_loop with a started bandgap and the LDO on each copy's VRECT, the
  rectifier's stand-in as a current source with 25.5 kOhm and 29.8 pF, the
  coarse clamp probed at a new shunt-gate break (limiter_core's SGOUT,
  SGIN) and a third copy for the shunt's reach at 1.85 V, was drafted but
  not finished: the operating point found the start-up's RDY low (or VRECT
  on the coarse clamp with RDY high) for most shunt currents despite
  nodesets on the start-up's D, CD and RN, and one corner took 2 min 50 s.
  The next try should start each point from a transient (as the chain
  bench does) rather than from `.op`.
- Margins of the existing fixtures (ideal VREF and bias): `lim_loop`
  79.0-80.6 deg, `ldo_loop` 53.5-58.4 deg, `bgr_loop` 57.4-63.5 deg.

## Crossings of process and temperature (benches/crossings.toml)

Two corners added: `ss_hot_145` (ss, 85 C, 1.45 V, R and C high) and
`ff_cold_175` (ff, -20 C, 1.75 V, R and C low). With the limiter as it
stands, `startup` and `onset_dc` only (the rest of the crossings target was
not run):

| Corner | startup | onset peak | onset_reach | onset_hold | RDY (1 mA) |
|---|---|---|---|---|---|
| ss_hot_145 | 10.30 us (missed) | 1.793 V | 0.42 % | 1.99 % (met) | 20.4 us |
| ff_cold_175 | 6.02 us | 1.918 V (0.2 mA source) | 0.34 % | 11.79 % (missed) | 10.2 us |

Not mended: both follow the hand-over above (at ss 85 C the RDY-low clamp
holds the 1.6 V, 10 Ohm feed at 1.52 V until RDY; at ff -20 C VOUT falls
11.8 % after RDY). The hand-over attempt held `onset_hold` at ss_hot_145
(VRECT 1.40 V lowest); it was not run at ff_cold_175 with the final switch
sizes, where VREF overshot to 0.80 V at 4 us before RDY and VOUT reached
1.2242 V (+2.02 %) with the 0.2 mA source.

## Limiter hand-over, second round: the coarse sink fades, the OTA's tail is steered in

Figures from `onset_dc` (schematic blocks, extracted rectifier, no
mismatch), 0.2 mA source unless said; "hold" is the worst |VOUT - 1.20 V|
from the first time VOUT is within 1 % (see the row below), "after RDY" the
same from RDY on.

- **Before** (RDY cuts the coarse sink at once): tt 6.07 % (1 mA: 5.76 %),
  ss_cold 10.45 % (1 mA: 9.89 %), ff_hot 1.34 % after RDY (1 mA: 1.21 %).
  Probed at tt: the coarse sink XPD carries 1.09 uA before RDY; after RDY
  the OTA sinks only 0.58 uA (its pair is not fully switched 0.2 V below
  the fine level), at ss_cold 1.14 uA against 0.34 uA. VRECT fell 1.674 to
  1.580 V in 1 us at tt and VREF 0.5992 to 0.5736 V.
- **Attempt 1** (`build` copy): XBP's gate on RG, so the coarse sink fades
  with the slow ramp; the OTA joins at RDY as before. The sink now steps up
  at RDY (XPD plus the OTA): VRECT +80 mV within 0.5 us at ff_hot, VREF
  +5 %. tt 3.12 % (VOUT +3.1 %), ss_cold 0.995 %, ff_hot 5.98 %, `startup`
  bench at ff_hot VOUT +4.4 %. Set aside.
- **Attempt 2**: as 1, plus a pfet (XOD, gate RG) from the OTA's tail to
  VSS, so the tail goes to XOD while RG is low and the OTA's sink comes in
  as a current as RG rises. With XOD lvt W/L 4/0.5: tt 0.99 % (within 1 %
  throughout), but ff_hot -2.23 %: XOD let go only at RG ~0.5 V while XPD
  had faded from RG ~0.1 V (VRECT low, 1.47 V, so XBP's overdrive is small),
  VRECT sagged to 1.366 V at 30 us. A steering pair on XBP's current
  (PB side gate RG, dump side gate FBIN) to fade XPD at the same RG as the
  OTA: the dump stole current at power-up (FBIN low) and VRECT stalled near
  1 V (VOUT 12.7 % at ff_hot); with the dump enabled by RDY, PB (0.9 V)
  sat too high for the pair to steer, so XPD halved at RDY (7.2 % at
  ff_hot). Set aside.
- **Attempt 3, kept**: attempt 2 with XOD lvt W/L 0.42/1, which lets go
  earlier (RG ~0.3-0.45 V), while XPD still carries most of its current.
  XRD (empties RG) now takes its gate from an inverter on RDY, since PB no
  longer falls at RDY. `onset_dc`: hold tt 0.995 % (1 mA) / 0.987 %
  (0.2 mA), ss_cold 0.997 / 0.990 %, ff_hot 1.421 / 1.432 %; after RDY tt
  0.83 / 0.82 %, ss_cold 0.52 / 0.51 %, ff_hot 1.42 / 1.43 %. At ff_hot the
  worst is +0.84 % at ~70 us, as the bypass lets go and VRECT climbs
  1.52 to 1.83 V (about 10 mV/us). No quiescent cost: with RG up, XOD and
  XBP are off and the inverter draws nothing.
- **Row `onset_hold`.** The figure was counted from VOUT's first entry into
  its 2 % band, so a rail that never left the band read just under 2 %.
  It is now counted from the first time VOUT is within 1 %: it reads at
  least about 1 % by construction and shows the margin to the unchanged
  2 % limit. Met at tt, ss_cold and ff_hot; pending row removed.

## RDY on slow rises (benches/rdy_ramp.sp, outside CI)

A bench of slow rises from zero, 1 ms and 10 ms, from a 10 Ohm supply to
the corner's input and from a current source ramping to 0.2 mA, with the
new hand-over (`signoff sim benches/outside_ci.toml rdy_ramp`, schematic,
extracted rectifier). RDY counted high above VRECT/2 + 0.2 V.

| Corner | feed, rise | VRECT at RDY | VREF at RDY | RDY rises | VOUT error after the rise |
|---|---|---|---|---|---|
| tt | supply 1 ms | 1.003 V | 0.572 V | 1 | 0.24 % |
| tt | supply 10 ms | 0.897 V | 0.357 V | 1 | 0.24 % |
| tt | 0.2 mA, 1 ms | 0.914 V | 0.406 V | 1 | 0.15 % |
| tt | 0.2 mA, 10 ms | 0.875 V | 0.338 V | 1 | 0.15 % |
| ss_cold | supply 1 ms | 0.973 V | 0.071 V | 2 | 0.23 % |
| ss_cold | supply 10 ms | 1.064 V | 0.369 V | 1 | 0.23 % |
| ss_cold | 0.2 mA, 1 ms | 1.079 V | 0.392 V | 1 | 0.02 % |
| ss_cold | 0.2 mA, 10 ms | 1.061 V | 0.368 V | 1 | 0.02 % |
| ff_hot | supply 1 ms | 0.822 V | 0.504 V | 1 | 0.76 % |
| ff_hot | supply 10 ms | 0.699 V | 0.345 V | 1 | 0.76 % |
| ff_hot | 0.2 mA, 1 ms | 0.444 V | 0.025 V | 2 | 14.8 % |
| ff_hot | 0.2 mA, 10 ms | 0.698 V | 0.344 V | 1 | 14.8 % |

- **Seen.** RDY rises with VREF at 0.34-0.41 V on most slow rises, and at
  ss_cold (1 ms supply) and ff_hot (1 ms, 0.2 mA) it rises once with VREF
  near zero and falls again: below about 1 V the output buffer's inverters
  do not hold RDY low and the 100 fF on RDY only holds it on fast rises.
  With the new hand-over this early RDY is harmless by itself: the OTA's
  tail stays steered away until RG has risen, and a fall of RDY empties RG.
- **Failure at ff_hot, current source.** With 0.2 mA reached in 1 ms or
  10 ms, VRECT does not settle: it relaxes between 1.62 and 1.93 V with a
  period of about 40 us, peaks at 2.07 V (above the 1.8 V devices' 1.95 V),
  and VOUT wanders 1.0-1.35 V (14.8 % 100 us after the rise, 7.8 % at the
  end of a 1.1 ms run). The limiter as committed before this change does
  the same (peak 2.07 V, 8.4 %), so it is not from the new hand-over. Cause,
  as far as traced: the hand-over is over long before the source can lift
  VRECT to the fine level (RDY at 0.70-0.82 V), so the fine loop meets the
  onset with the shunt near off, and VREF follows VRECT (about 0.3 V/V at
  tens of kHz) while the divider gives 0.324 V/V, so the loop's gain around
  VRECT nearly cancels. `lim_loop` runs with an ideal VREF and cannot see
  this. Not mended here: the bandgap op-amp's supply rejection (being
  reworked elsewhere) is the direct cure; a supply condition on RDY would
  also keep the coarse clamp in charge until VREF is valid. The pending row
  `rdy_supply_condition` stays, with these figures.

## Crossings with the new hand-over

The crossings target's benches (chain, startup, startup_slow, dropout, iq,
trim_dc, onset_dc, ldo_loop, bgr_loop, lim_loop, psrr) at all five crossed
corners of benches/crossings.toml, no mismatch, schematic blocks with the
extracted rectifier, two at a time: 344 s in all. (The Makefile's
`CROSSED` still lists only the first three corners.)

| Row | ss_cold_rclow | ff_hot_rchigh | ff_hot_145 | ss_hot_145 | ff_cold_175 |
|---|---|---|---|---|---|
| chain_vout (%) | 0.048 | 0.724 | 0.186 | 0.396 | 0.683 |
| chain_vrect (V) | 1.852 | 1.845 | 1.856 | 1.859 | 1.844 |
| startup (us) | 6.65 | 9.48 | 6.39 | **10.30** | 6.02 |
| startup_slow (%) | 0.0002 | 0.0003 | 0.0004 | 0.0003 | 0.0003 |
| dropout (V) | 1.192 | 1.189 | 1.188 | 1.194 | 1.194 |
| ldo_pm (deg) | 60.1 | 52.1 | 54.4 | 55.0 | 55.6 |
| iq (uA) | 23.6 | 17.6 | 23.0 | **3373** | 23.7 |
| psrr_stretch (dB) | 23.0 | 20.9 | 22.5 | 20.3 | 24.1 |
| trim_reach_down / up (%) | 9.69 / 9.05 | 9.71 / 9.08 | 9.69 / 9.05 | 9.69 / 9.05 | 9.71 / 9.09 |
| bgr_pm (deg) | 47.2 | 71.2 | 57.9 | 64.3 | 59.4 |
| lim_pm (deg) | 77.4 | 82.0 | 80.6 | 81.2 | 77.2 |
| onset_peak (V) | 1.853 | 1.848 | 1.847 | 1.784 | 1.918 |
| onset_reach (%) | 0.25 | 0.53 | 0.91 | 0.30 | 0.49 |
| onset_hold (%) | 1.00 | 1.35 | 1.43 | 1.00 | **2.88** |

- **ff_cold_175, onset_hold 2.88 %** (was 11.8 %): no longer the
  hand-over (0.78 % from RDY on) but an overshoot before RDY, with VRECT at
  1.918 V (0.2 mA source) and VREF above its final value while the
  reference settles. Not mended.
- **ss_hot_145, startup 10.30 us** (unchanged): VRECT sits at 1.50 V on the
  RDY-low clamp and VOUT's last approach is slow (1.1455 V at 9 us, the
  band's edge 1.1719 V at 10.3 us). With the shunt disabled (diagnosis
  only) VRECT stays at 1.598 V and VOUT is in the band at about 9.2 us, so
  the clamp's pull costs about 1.1 us. A higher RDY-low clamp level at hot
  would mend it, but at ff_cold_175 the onset peak is already 1.918 V; not
  mended.
- **ss_hot_145, iq 3373 uA**: the iq bench averages 140-150 us after a
  1 us rise to 1.6 V; at ss 85 C RDY has not risen by then (the `startup`
  bench gives RDY at 19.7 us, but in this run RDY is still 0 at 150 us), so
  the RDY-low clamp at 1.50 V sinks the 10 Ohm feed's current. The `iq`
  row is judged at tt only; this crossing's figure is a clamp current,
  not a quiescent one. Not traced further.
