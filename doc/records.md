# Run records

Runs kept outside CI, each with the sources it ran on. Figures are from the
schematic (ngspice, SKY130 models) unless a line says otherwise.

## Crossed corners (`make crossings`, outside CI)

The crossings of process and temperature that the ranges allow
(benches/crossings.toml: ss_cold with R and C low, ff_hot with R and C high,
ff_hot at 1.45 V, ss at 85 C and 1.45 V with R and C high, ff at -20 C and
1.75 V with R and C low), once each, no mismatch, on the sources of commit
9ad4f4f (schematic blocks, extracted rectifier; the limiter's lead at
2.9 pF), 2026-12-25, about 6 minutes beside the carrier onset's runs. Worst
figure of each row at each crossing (the locked limits; psrr_stretch is a
stretch row):

| Row | ss_cold_rclow | ff_hot_rchigh | ff_hot_145 | ss_hot_145 | ff_cold_175 |
|---|---|---|---|---|---|
| chain_vout (%) | 0.077 | 0.73 | 0.31 | 0.20 | 0.53 |
| chain_vrect (V) | 1.852 | 1.845 | 1.850 | 1.856 | 1.847 |
| startup (us) | 6.94 | 9.49 | 6.34 | **10.24** | 6.16 |
| startup_slow (%) | 0.0002 | 0.0003 | 0.0004 | 0.0003 | 0.0003 |
| dropout (V) | 1.192 | 1.189 | 1.188 | 1.194 | 1.194 |
| ldo_pm (deg) | 56.2 | 53.7 | 50.8 | 57.1 | 50.5 |
| iq (uA) | 23.6 | 17.6 | 23.0 | **3516** | 23.7 |
| psrr_stretch (dB) | 18.9 | 16.9 | 18.3 | 14.1 | 22.5 |
| trim_reach_down / up (%) | 9.69 / 9.05 | 9.71 / 9.08 | 9.69 / 9.05 | 9.69 / 9.05 | 9.71 / 9.09 |
| trim_node (V) | 0.113 | 0.113 | 0.112 | 0.113 | 0.113 |
| trim_ron (%) | 0.63 | 0.43 | 0.67 | 0.60 | 0.32 |
| bgr_pm (deg) | 47.3 * | 71.3 * | 57.9 * | 64.4 * | 59.5 * |
| lim_pm (deg) | 88.0 | 92.0 | 87.2 | 86.0 | 87.3 |
| lim_step_damping | 0.62 | 1 (no ring) | 0.75 | 1 (no ring) | 0.64 |
| lim_shunt_reach (mA) | 19.1 | 11.2 | 11.6 | 14.2 | 22.5 |
| onset_peak (V) | 1.853 | 1.848 | 1.847 | 1.776 | 1.850 |
| onset_reach (%) | 0.17 | 0.84 | 0.85 | 0.42 | 0.36 |
| onset_hold (%) | **5.58** | **2.51** | 1.52 | 1.00 | **7.07** |

- \* bgr_pm here and in the next table: the bandgap loop bench before
  commit 02b979b, whose operating point could come from ngspice's
  transient operating point, not a DC solution; such a figure can be off
  by up to 10 deg (design notes, the bandgap loop bench's operating
  point).
- startup at ss_hot_145: the RDY-low clamp (1.50 V) holds the 1.6 V, 10 Ohm
  feed until the hand-over; VOUT's rise is the LDO's slew, about 0.13 V/us.
- iq at ss_hot_145: RG, which ends the hand-over, climbs at about 7 mV/us
  there (11.5 mV/us at tt) and reaches VRECT only about 250 us after
  power-up, so at 140-150 us the coarse clamp still sinks the feed's
  current. It is a clamp current, not a quiescent one.
- onset_hold: the hand-over's dip, as at the design corners.
- lim_step_damping: 0.30 at ss_cold_rclow and 0.34 at ff_cold_175 on
  commit 1d9789a, with the 8.4 pF lead; mended by the 2.9 pF lead (design
  notes, crossings).

These three are listed in signoff/pending (key `crossings`, and onset_hold
under its own row), with the three attempts made at them.

### Seven crossings, with sf and fs

The same benches at the five crossings above and at sf (slow NMOS, fast
PMOS) at -20 C, 1.45 V, R and C high (sf_cold_145) and fs at 85 C, 1.45 V,
R and C low (fs_hot_145), once each, no mismatch, on the sources of commit
cc1de51 (schematic blocks, extracted rectifier; the limiter's hand-over
with RG, the loop benches' 400 us power-up, the start-up's power-up lift),
2026-12-25, one run at a time beside other work. startup at ss_hot_145 and
ff_hot_rchigh is from the start-up bench of the next commit, which reruns
to 400 us where VOUT still moves at 50 us (with a rerun to 150 us it
printed 100 at ss_hot_145: VOUT still moving 0.22 %).

| Row | ss_cold_rclow | ff_hot_rchigh | ff_hot_145 | ss_hot_145 | ff_cold_175 | sf_cold_145 | fs_hot_145 |
|---|---|---|---|---|---|---|---|
| chain_vout (%) | 0.077 | 0.73 | 0.31 | 0.20 | 0.53 | 0.45 | 0.16 |
| chain_vrect (V) | 1.852 | 1.845 | 1.850 | 1.856 | 1.847 | 1.848 | 1.854 |
| startup (us) | 6.32 | 9.40 | 6.18 | 9.70 | 5.85 | **10.03** | 5.10 |
| startup_slow (%) | 0.0002 | 0.0003 | 0.0004 | 0.0003 | 0.0003 | 0.0002 | 0.0003 |
| dropout (V) | 1.192 | 1.189 | 1.188 | 1.194 | 1.194 | 1.191 | 1.189 |
| ldo_pm (deg) | 56.2 | 53.7 | 50.8 | 57.1 | 50.5 | 60.6 | 51.1 |
| iq (uA) | 23.6 | 17.6 | 23.0 | **3601** | 23.7 | 17.6 | 23.2 |
| psrr_stretch (dB) | 18.9 | 16.9 | 18.3 | 14.1 | 22.3 | 15.5 | 17.4 |
| trim_reach_down / up (%) | 9.69 / 9.05 | 9.71 / 9.08 | 9.69 / 9.05 | 9.69 / 9.05 | 9.71 / 9.09 | 9.69 / 9.06 | 9.68 / 9.04 |
| trim_node (V) | 0.113 | 0.113 | 0.112 | 0.113 | 0.113 | 0.113 | 0.113 |
| trim_ron (%) | 0.63 | 0.43 | 0.67 | 0.60 | 0.32 | 0.38 | 0.75 |
| bgr_pm (deg) | 47.3 * | 73.6 * | 60.3 * | 66.7 * | 61.8 * | 55.7 * | 60.1 * |
| lim_pm (deg) | 87.4 | 91.3 | 86.9 | 85.0 | 87.5 | 80.6 | 83.5 |
| lim_step_damping | 0.63 | 1 (no ring) | 0.75 | 1 (no ring) | 0.64 | 1 (no ring) | 1 (no ring) |
| lim_shunt_reach (mA) | 19.1 | 11.2 | 11.6 | 14.2 | 22.5 | 25.4 | 8.07 |
| onset_peak (V) | 1.853 | 1.848 | 1.847 | 1.768 | 1.870 | 1.849 | 1.853 |
| onset_reach (%) | 0.34 | 0.58 | 0.90 | 0.54 | 0.49 | 0.97 | 0.73 |
| onset_hold (%) | **4.13** | 1.34 | 1.51 | 1.00 | 0.97 | 1.00 | **5.30** |

- Every loop bench reached its started state from its power-up at every
  crossing (lim_loop, ldo_loop, bgr_loop and psrr print their started-state
  checks as 1); no loop row reads 0.
- onset_hold at ss_cold_rclow and fs_hot_145: an overshoot before RDY
  (from RDY on 0.41 % and 1.14 %). VREF overshoots while VRECT climbs
  about 0.25 V/us to the clamp with the reference already running, and
  VOUT follows. On the sources before the start-up's power-up lift:
  0.99 % and 5.05 % (design notes, start-up under mismatch).
- onset_reach at sf_cold_145: met by 0.5 us. The 0.2 mA onset stalls at
  VRECT 0.74-0.90 V for about 35 us with the limiter's shunt gate at
  0.64 V; RDY at 55 us follows. On the sources before the lift 2.22 %.
- startup at sf_cold_145: the LDO's slew, as at ss_cold.
- iq at ss_hot_145: the hand-over's clamp current, as above.

### Seven crossings on the present design

The same benches at the seven crossings, once each, no mismatch, on the
sources of commit b2a555c (schematic blocks, extracted rectifier; the LDO
with its gate lead, onset brake and folding sinks at W/L 4/4, the
limiter's floor and tail steering), 2026-12-25, 25 minutes with four runs
at a time beside other work (`make crossings`' benches, `signoff sim
benches/crossings.toml ... -j 4`).

| Row | ss_cold_rclow | ff_hot_rchigh | ff_hot_145 | ss_hot_145 | ff_cold_175 | sf_cold_145 | fs_hot_145 |
|---|---|---|---|---|---|---|---|
| chain_vout (%) | 0.060 | 0.49 | 0.50 | 0.093 | 0.19 | 0.30 | 0.37 |
| chain_vrect (V) | 1.859 | 1.850 | 1.859 | 1.863 | 1.855 | 1.854 | 1.864 |
| startup (us) | 5.63 | 8.08 | 5.59 | 8.87 | 5.36 | 9.37 | 5.41 |
| startup_slow (%) | 0.0003 | 0.0028 | 0.0000 | 0.0023 | 0.0005 | 0.0008 | 0.0001 |
| dropout (V) | 1.192 | 1.191 | 1.190 | 1.196 | 1.196 | 1.192 | 1.191 |
| ldo_pm (deg) | 51.7 | 51.8 | 47.6 | 54.0 | 48.2 | 56.8 | 48.2 |
| iq (uA) | 29.1 | 22.2 | 28.8 | **10666** | 29.5 | 21.4 | 29.4 |
| psrr_stretch (dB) | 27.4 | 32.3 | 29.7 | 28.3 | 33.7 | 27.3 | 29.2 |
| trim_reach_down / up (%) | 9.69 / 9.06 | 9.68 / 9.12 | 9.68 / 9.05 | 9.69 / 9.05 | 9.67 / 9.13 | 9.69 / 9.05 | 9.70 / 9.10 |
| trim_node (V) | 0.113 | 0.113 | 0.113 | 0.113 | 0.113 | 0.113 | 0.113 |
| trim_ron (%) | 0.63 | 0.43 | 0.67 | 0.60 | 0.32 | 0.38 | 0.75 |
| bgr_pm (deg) | **39.4** | 53.4 | 48.0 | 58.2 | **33.6** | 47.3 | 51.0 |
| lim_pm (deg) | 53.1 | 52.3 | 51.9 | **0** | 51.5 | 52.3 | 53.2 |
| lim_step_damping | 0.75 | 0.69 | 0.69 | **0** | 0.42 | 0.74 | 0.56 |
| lim_shunt_reach (mA) | 18.9 | 8.49 | 8.87 | 11.7 | 18.9 | 27.6 | 5.77 |
| onset_peak (V) | 1.860 | 1.854 | 1.854 | 1.742 | 1.859 | 1.854 | 1.862 |
| onset_reach (%) | 0.15 | 0.70 | 0.85 | 0.37 | 0.28 | 0.31 | 0.70 |
| onset_hold (%) | **13.05** | 1.00 | 0.99 | **2.96** | 0.98 | 0.99 | **2.12** |

The loop rows now carry 8.2 nF on VRECT as well as none (the worse
figure), so lim_pm and lim_step_damping read lower than in the table
above.

- onset_hold at ss_cold_rclow: from the 0.2 mA source VREF overshoots to
  0.81 V at 12 us while VRECT climbs at only about 0.07 V/us (1.27 V at
  11 us, 1.34 V at 12 us), below the rate at which the LDO's onset brake
  takes its tail, so VOUT follows VREF to 1.35 V (12.5 % high) at 13 us,
  then settles within 1 % by 15 us, before RDY (21 us); from RDY on
  0.16 % (dev rerun of the bench's deck printing each microsecond). At
  ss_hot_145 (2.96 %) and fs_hot_145 (2.12 %) the excess is also from the
  0.2 mA source; from RDY on 0.37 % and 0.79 %.
- lim_pm and lim_step_damping at ss_hot_145 read 0: with 8.2 nF and 10 uA
  of shunt current the bench's second ac analysis found another state (an
  ac from a reset circuit, as the op is, then matched it: dev rerun, and
  the bench since), and the step's transient still did not start from the
  checked state, so the bench prints no figure; without storage 86-93 deg
  and no ring at every current.
- iq at ss_hot_145: the hand-over's clamp current, as above (RG slow at
  ss, 85 C).
- bgr_pm: from the bandgap loop bench of commit 02b979b, whose operating
  point is the settled started state (`signoff sim benches/crossings.toml
  bgr_loop --samples 0` at the seven crossings, 2026-12-26, same
  circuits as the rest of the table); the bench of commit b2a555c read
  42.8 / 57.6 / 48.1 / 62.2 / 43.6 / 53.6 / 53.6 deg from ngspice's
  transient operating point (design notes, the bandgap loop bench's
  operating point). bgr_pm_load_spread at most 0.0002 deg at each
  crossing. Missed at ss_cold_rclow and ff_cold_175.
- startup at sf_cold_145: 9.37 us, met (10.03 us on cc1de51).

## Carrier onset from zero (`make onset`, outside CI)

The whole macro from zero with a +3 dBm carrier switched on at t = 0
(L-match, 50 Ohm source, 100 uA + 100 pF, code 16), no preset (`make
onset`; rows onset_rf_peak and onset_rf_reach of benches/outside_ci.toml).

On the present design (commit 9ad4f4f, the limiter's lead at 2.9 pF),
with the extracted rectifier, each corner run whole for 200 us at 16 steps
a cycle with KLU, 2026-12-25, 3 hours 33 minutes for the three side by
side, beside the other records' runs and, at the lowest priority, CI.
Against 25 steps, 16 steps moved the figures by at most 0.1 mV and 30 ns
(over the first 25 us at tt, both with KLU, side by side, on commit
c18e510: peak VRECT 1.6781 and 1.6780 V, VOUT at 24-25 us 1.1935 V in
both, RDY 18.896 and 18.926 us, VOUT within 2 % for good from 21.49 and
21.52 us).

| Corner | Peak VRECT | RDY at | VOUT within 2 % of 1.20 V for good from | VRECT at 195-200 us | VOUT at 195-200 us | Peak VOUT |
|---|---|---|---|---|---|---|
| tt | 1.8525 V | 18.92 us | 21.81 us | 1.8505 V | 1.1983 V, 0.14 % | 1.2097 V at 107.3 us |
| ss_cold | 1.8490 V | 31.34 us | 35.00 us | 1.8458 V | 1.2010 V, 0.08 % | 1.2062 V |
| ff_hot | 1.8441 V | 11.82 us | 7.41 us | 1.8419 V | 1.1915 V, 0.71 % | 1.2096 V |

With the 8.4 pF lead (tt at 25 steps on commit e53c386, ss_cold and
ff_hot at 16 steps on c18e510) the same runs read peaks of 1.8526,
1.8430 and 1.8441 V, VOUT for good from 21.49, 34.37 and 7.42 us and
VOUT at the end 1.1983, 1.2015 and 1.1915 V.

Both rows are met at the three corners: onset_rf_peak (at most 1.95 V)
and onset_rf_reach (at most 2 %). At ff_hot VOUT's last entry into its
2 % band comes before RDY, so it stays in the band through the limiter's
hand-over; at tt and ss_cold the last entry comes 2.9 and 3.7 us after
RDY. The runs print only the last entry, so whether VOUT was within the
band before RDY is not known from them (onset_dc's row onset_hold reads
the hand-over's dip at 4.1 and 5.7 % there). The model's turn-on from the
same carrier (records below, model fitted at tt) comes first within 2 % at
11.3 us and stays, with RDY at 18.8 us: RDY agrees with tt's within
0.2 us, the turn-on does not, as the model carries no hand-over dip.

An earlier run on commit 94a266b (schematic rectifier, first-cut limiter,
120 us, about 67 minutes for the three corners side by side):

| Corner | Peak VRECT | RDY at | Turn-on (VOUT within 2 % of 1.20 V from) | VRECT at 115-120 us | VOUT at 115-120 us |
|---|---|---|---|---|---|
| tt | 1.818 V | 14.9 us | 17.4 us | 1.806 V (hand-over still climbing) | 1.2060 V (+0.50 %) |
| ss_cold | 1.833 V (coarse clamp, before RDY) | 22.9 us | 25.6 us | 1.720 V (coarse level dipped at RDY) | 1.2000 V (0.00 %) |
| ff_hot | 1.845 V | 9.9 us | 7.4 us | 1.842 V | 1.1915 V (-0.71 %) |

## Minutes per bench

In a whole run on commit cec0832 (`.ci/run` in a fresh clone, empty
HOME, 34 minutes in all, nothing else on the machine; 2026-12-25), signoff ran the benches' corners and samples side by
side on the 8 cores, so these are the wall-clock spans from each bench's
first run to its last, read from the run folders' file times, and they
overlap. The rectifier's own configuration (DRC 25 s, LVS 4 s, extraction
4 s, its pce bench 56 s and its layout fault 6 s) ran first; the macro's
spec check took 30.4 minutes and its two faults 1.8 minutes. The same
run on commit 3bd4f2d (the same circuits and benches) took 39 minutes,
spec 35.5 minutes, with lim_loop 23.7 and model 23.5 minutes: the spans
move by a sixth between two runs on an idle machine. A run on
commit 5f76539 (the same circuits and benches) took 25 minutes: spec 21.7
minutes, lim_loop 14.1, model 12.9, clamp_loop 7.7, trim 5.4 and the
start-up bench's samples 19.3. The run of the README's Results, on commit
097bc32 (the bandgap loop bench from a settled power-up, under a minute
at three corners; the rest the same), took 30 minutes (1788 s): spec 26.4
minutes, lim_loop 17.0, model 16.6, clamp_loop 9.7 and the start-up
bench's samples 24.0; 2026-12-26.

| Bench | Minutes | Bench | Minutes |
|---|---|---|---|
| pce | 0.8 | bgr_loop | 0.7 |
| chain | 1.2 | lim_loop | 18.8 |
| startup (with 60 samples) | 27.9 | clamp_loop | 9.4 |
| startup_slow | 0.5 | psrr | 0.4 |
| startup_offset | 2.8 | trim_dc | 0.2 |
| onset_dc | 4.5 | trim (60 samples) | 8.6 |
| onset_early (60 samples) | 0.8 | stress | 1.0 |
| dropout | 0.2 | command | 1.8 |
| iq | 0.5 | model (3 corners) | 18.6 |
| ldo_loop | 3.0 | | |

The run misses the 30 minutes set for CI (pending, ci_minutes). Its long
poles are the limiter's loop bench and the model bench, each about 19
minutes at three corners, one corner a core: a loop point whose Newton
steps fail (most of them here) takes its operating point from a 400 us
power-up (ngspice's transient operating point), with and without 8.2 nF
on VRECT, and each ac starts again from a reset circuit; the model bench
fits and compares at each corner in turn. The start-up bench's span
(27.9 minutes) is its 60 samples queued behind them, not its own work.
Against the run on commit 3cd5f70 (21 minutes), the loop benches with
storage, the clamp rows' extra runs in the trim bench (8.6 minutes, was
4.7) and the rows over samples came in. `make minutes`, which times each
bench alone, was not rerun on this design.

## Rectifier, drawn and extracted

`signoff run signoff/rectifier.toml` (DRC with the KLayout deck and Magic's
full rules, netgen LVS, C-only extraction, the `pce` bench on the extracted
netlist, and the layout fault) ended SIGNOFF PASS in the whole run named in
the README, on a layout of 197.3 x 196.2 um (203 x 188 um before the guard
ring). PCE at 0 dBm into 10 kOhm (`pce`, each corner): extracted PCE from
that run; the schematic's figures and Rin from the first drawn layout's
runs.

| Corner | PCE, extracted | PCE, schematic | Rin, schematic | Rin, extracted |
|---|---|---|---|---|
| tt | 63.30 % | 65.8 % | 915 Ohm | 937 Ohm |
| ss_cold | 61.27 % | 62.3 % | 1006 Ohm | 1014 Ohm |
| ff_hot | 55.50 % | 59.7 % | 878 Ohm | 901 Ohm |

Rin moved 2.4 % at tt with extraction, under the 10 % that would call for
retuning the L-match, so the match stays as tuned.

## Device stress in the rectifier

Largest voltage across any terminal pair of any rectifier device (`stress`,
whole chain, cycles 201-300), before the NMOS of stages 2 and 3 moved into
isolated p-wells (schematic, commit a840b4c) and after (extracted layout):

| Corner | +3 dBm before | +6 dBm before | +3 dBm after | +6 dBm after |
|---|---|---|---|---|
| tt | 2.173 V (X3N to body) | 2.219 V | 1.850 V (VRECT-VSS) | 1.857 V |
| ss_cold | 2.279 V | 2.319 V | 1.851 V | 1.858 V |
| ff_hot | 2.051 V (X3P to body) | 2.103 V | 1.841 V | 1.850 V |

Carrier onset from zero (`make onset-stress`, the first 30 us, extracted
rectifier, sources of commit 9ad4f4f, 2026-12-25, 112 minutes for the six
runs three at a time beside other runs): the largest pair is VRECT to VSS
at every corner and power, at the coarse clamp before RDY.

| Corner | +3 dBm | +6 dBm | RDY at |
|---|---|---|---|
| tt | 1.678 V | 1.680 V | 18.9 / 17.7 us |
| ss_cold | 1.832 V (run voided, see below) | 1.833 V | after 30 us / 28.8 us |
| ff_hot | 1.486 V | 1.489 V | 11.8 / 11.2 us |

At ss_cold and +3 dBm RDY rose after the 30 us window (at 31.3 us in the
carrier onset record above), and the deck's RDY measure then failed, so
signoff voided the run; its log gives the peak, stress_max_v = 1.832 V.
The deck now prints rdy_us = -1 when RDY stays low in the window (commit
7e805cb); that case was not rerun. On commit 88fbeb6 the same runs read
1.680 / 1.681 V (tt), 1.833 / 1.834 V (ss_cold) and 1.493 / 1.496 V
(ff_hot), with RDY at 14.5-23.0 us.

## The second circuit fault in the model

The planted fault tests/faults/ldo_pass_width.patch (the LDO's pass device
with m=1 for m=10) applied to a copy of commit b9213ba's sources; the
`dropout` bench on it at tt (`signoff sim signoff/nanoharvest.toml dropout
--corner tt --samples 0`, schematic blocks, extracted rectifier) read VOUT
0.8507 V at 1.45 V and 300 uA (row `dropout`, at least 1.176 V; 1.195 V
without the fault). The model was then fitted at tt from that copy's
netlist by the model bench's own fitting (model/run_model.py's `fit_all`)
and run at the bench's grid points; the same on the unpatched sources.
Model figures, VOUT in V:

| Available power, load | Without the fault | With the fault |
|---|---|---|
| +3 dBm, 100 uA | 1.1991 | 1.1667 |
| +3 dBm, 300 uA | 1.1988 | 1.1109 |
| 0 dBm, 300 uA | 1.1732 | 1.1101 |
| -3 dBm, 300 uA | 0.6061 | 0.5641 |

The fit reads the narrow pass device from the supply bench: its loop
conductance falls from 1.11 to 0.0032 S (VOUT drops 32 mV at 100 uA and
88 mV at 300 uA at the clamp) and its dropout moves (at -3 dBm and 300 uA
the model's VRECT rises from 1.078 to 1.393 V). So the fault moves the
figures the model reports. In CI the fault is caught by the row `dropout`
([[fault]] in signoff/nanoharvest.toml).

## Datasheet curves (`make plots`, outside CI)

`make plots` on the sources of commit 9ad4f4f (schematic blocks with wire
loads, extracted rectifier; the PCE curves on the extracted rectifier
alone), 2026-12-25, 48 minutes with two corners at a time beside other
runs. Each corner's run took 26.3 minutes (tt), 29.3 minutes (ss_cold) and
17.9 minutes (ff_hot), most of it in the PCE points. The curves and their
reading are in the datasheet. Every figure it printed is the same as in
the run on commit e204621, before the limiter's lead was cut (the lead
acts only at the clamp; the onset curves, which reach it, moved: VRECT's
peak at ss_cold from 1.847 to 1.852 V). Figures it printed:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PCE at 0 dBm into 10 kOhm (VRECT) | 63.29 % (2.516 V) | 60.23 % (2.454 V) | 55.40 % (2.354 V) |
| PCE at 0 dBm, VRECT held at 1.85 V | 54.61 % | 48.82 % | 58.80 % |
| Power at which VRECT into 10 kOhm reaches 1.95 V | -1.73 dBm | -1.21 dBm | -2.04 dBm |
| Load step 10 to 300 uA: VOUT peak, within 1 mV after | -138.2 mV, 6.65 us | -134.8 mV, 8.26 us | -144.3 mV, 5.53 us |
| Load step 300 to 10 uA: VOUT peak, within 1 mV after | +142.3 mV, 5.83 us | +137.9 mV, 6.99 us | +147.5 mV, 5.97 us |
| VOUT at code 0 and code 31 | 1.0809 V, 1.3058 V | 1.0813 V, 1.3057 V | 1.0748 V, 1.2994 V |
| Supply rejection at 10 kHz | 18.31 dB | 15.88 dB | 20.11 dB |
| VOUT span over -20 to 85 C at VRECT 1.45, 1.6, 1.75 V | 4.81, 4.39, 4.12 mV | - | - |
| Output noise, 10 Hz-100 kHz (.noise) | 495 uV rms | - | - |

Earlier starts of the same run, on commits e896e80 to c5a7254, were
stopped because a PCE point had not settled (one, on f217e68, was stopped
at once to run the 10 kOhm points first). A point held at 1.85 V at ss_cold
and -6 dBm still drifted 0.66 % of available over 150 cycles, and -7 dBm
at ss_cold read 6.2 % and 4.2 % in the first two starts, from different
presets. At tt, -10 dBm into 10 kOhm still drifted 1.5 % after four presets
moved by the window's own slope, and -6 dBm into 10 kOhm at tt and ss_cold
settled on a preset whose window still moved 0.35-0.40 % of available. The
held points now start from the previous point's stage ratios and run up to
1200 cycles until the power settles within 0.1 % of available, and the
10 kOhm points refine their preset from an exponential's settled estimate,
allow 0.5 %, and run up to 1200 cycles.

## Model: VOUT and turn-on against available power (`make model-records`)

`make model-records` runs the bench model_records of benches/outside_ci.toml
at tt, ss_cold and ff_hot, one corner after the other, with two ngspice runs
at a time. At each corner the Verilog-A model is first fitted from that
corner's block benches (the model bench's own fit, on the extracted
rectifier and the schematic blocks). The model alone is then run from zero
at every available power from -10 to +10 dBm in 1 dB steps:

- VOUT at 10, 100 and 300 uA (RL 120k, 12k and 4k, with 100 pF), the mean
  over 390-400 us of a 400 us run;
- the turn-on at 100 uA. The model starts from zero with its carrier on at
  t = 0, and the turn-on is the first time VOUT is within 2 % of 1.20 V,
  interpolated between the 20 ns points of a 200 us run. The table also
  gives the time from which VOUT stays within 2 % to the end of the run.

At tt the transistor chain is also run at -3, 0 and +3 dBm, 100 uA, by the
model bench's procedure. Every other figure of this section comes from the
model, each corner's from that corner's own fit. The run was on the
sources of commit 9ad4f4f (the limiter's lead at 2.9 pF), 2026-12-25,
19 minutes for the three corners beside the carrier onset's, the curves'
and the yield's runs.

![VOUT against available power](plots/vout_pav.png)

![Turn-on against available power](plots/turn_on_pav.png)

Six of the 189 model runs failed ("timestep too small" on VRECT) and are
marked failed: tt -6 dBm at 100 uA, ss_cold -5 and -4 dBm at 100 and
300 uA, ff_hot -8 dBm at 100 uA. Each lies where the rectifier cannot
carry the load: there the model hiccups (VRECT climbs to the reference's
start, the load pulls it down, the reference stops) and one of its
switchings is too steep to step through (design notes, Verilog-A model).
The target exits with an error for them.

VOUT (V) at 10 / 100 / 300 uA, then the turn-on at 100 uA, the transistor
points and the lowest power from which VOUT stays within 2 % at every
higher power:

| Power (dBm) | tt VOUT (V) 10 / 100 / 300 uA | ss_cold VOUT (V) 10 / 100 / 300 uA | ff_hot VOUT (V) 10 / 100 / 300 uA |
|---|---|---|---|
| -10 | 0.0000 / 0.0000 / 0.0000 | 0.0000 / 0.0000 / 0.0000 | 0.9072 / 0.2018 / 0.0787 |
| -9 | 0.0017 / 0.0014 / 0.0012 | 0.0000 / 0.0000 / 0.0000 | 1.1092 / 0.3463 / 0.1290 |
| -8 | 0.4249 / 0.0779 / 0.0281 | 0.0000 / 0.0000 / 0.0000 | 1.1877 / failed / 0.2024 |
| -7 | 1.1949 / 0.2497 / 0.0920 | 0.0002 / 0.0000 / 0.0000 | 1.1925 / 0.7553 / 0.2760 |
| -6 | 1.1995 / failed / 0.2093 | 1.1993 / 0.3051 / 0.1058 | 1.1928 / 0.9477 / 0.3634 |
| -5 | 1.1995 / 0.9085 / 0.3203 | 1.2011 / failed / failed | 1.1928 / 1.1469 / 0.4667 |
| -4 | 1.1995 / 1.1942 / 0.4450 | 1.2011 / failed / failed | 1.1929 / 1.1914 / 0.5914 |
| -3 | 1.1995 / 1.1991 / 0.6061 | 1.2011 / 1.2000 / 0.4913 | 1.1929 / 1.1925 / 0.7412 |
| -2 | 1.1995 / 1.1991 / 0.7630 | 1.2011 / 1.2007 / 0.6409 | 1.1929 / 1.1925 / 0.8968 |
| -1 | 1.1995 / 1.1991 / 0.9534 | 1.2011 / 1.2007 / 0.8281 | 1.1929 / 1.1925 / 1.0690 |
| +0 | 1.1995 / 1.1991 / 1.1732 | 1.2011 / 1.2007 / 1.0610 | 1.1929 / 1.1925 / 1.1905 |
| +1 | 1.1995 / 1.1991 / 1.1988 | 1.2011 / 1.2007 / 1.2004 | 1.1929 / 1.1925 / 1.1920 |
| +2 | 1.1995 / 1.1991 / 1.1988 | 1.2011 / 1.2007 / 1.2004 | 1.1929 / 1.1925 / 1.1920 |
| +3 | 1.1995 / 1.1991 / 1.1988 | 1.2011 / 1.2007 / 1.2004 | 1.1929 / 1.1925 / 1.1921 |
| +4 | 1.1995 / 1.1991 / 1.1988 | 1.2011 / 1.2007 / 1.2004 | 1.1929 / 1.1925 / 1.1921 |
| +5 | 1.1995 / 1.1991 / 1.1988 | 1.2012 / 1.2008 / 1.2004 | 1.1929 / 1.1925 / 1.1921 |
| +6 | 1.1995 / 1.1991 / 1.1988 | 1.2012 / 1.2008 / 1.2004 | 1.1929 / 1.1925 / 1.1921 |
| +7 | 1.1995 / 1.1991 / 1.1988 | 1.2012 / 1.2008 / 1.2005 | 1.1929 / 1.1925 / 1.1921 |
| +8 | 1.1996 / 1.1992 / 1.1988 | 1.2012 / 1.2008 / 1.2005 | 1.1930 / 1.1926 / 1.1921 |
| +9 | 1.1996 / 1.1992 / 1.1988 | 1.2012 / 1.2008 / 1.2005 | 1.1930 / 1.1926 / 1.1921 |
| +10 | 1.1996 / 1.1992 / 1.1989 | 1.2012 / 1.2008 / 1.2005 | 1.1930 / 1.1926 / 1.1922 |

| Power (dBm) | tt turn-on (us), stays from (us) | ss_cold turn-on (us), stays from (us) | ff_hot turn-on (us), stays from (us) |
|---|---|---|---|
| -10 | not within 2 % | not within 2 % | not within 2 % |
| -9 | not within 2 % | not within 2 % | not within 2 % |
| -8 | not within 2 % | not within 2 % | not within 2 % |
| -7 | not within 2 % | not within 2 % | not within 2 % |
| -6 | not within 2 % | not within 2 % | not within 2 % |
| -5 | not within 2 % | not within 2 % | not within 2 % |
| -4 | 17.29, 17.29 | not within 2 % | 11.67, 11.67 |
| -3 | 15.57, 15.57 | 28.21, 28.21 | 10.75, 10.75 |
| -2 | 14.55, 14.55 | 25.27, 25.27 | 10.15, 10.15 |
| -1 | 13.67, 13.67 | 22.84, 22.84 | 9.64, 9.64 |
| +0 | 12.89, 12.89 | 20.80, 20.80 | 9.18, 9.18 |
| +1 | 12.30, 12.30 | 19.35, 19.35 | 8.79, 8.79 |
| +2 | 11.76, 11.76 | 18.07, 18.07 | 8.43, 8.43 |
| +3 | 11.27, 11.27 | 16.94, 16.94 | 8.10, 8.10 |
| +4 | 10.87, 10.87 | 16.04, 16.04 | 7.83, 7.83 |
| +5 | 10.49, 10.49 | 15.23, 15.23 | 7.62, 7.62 |
| +6 | 10.15, 10.15 | 14.50, 14.50 | 7.48, 7.48 |
| +7 | 9.85, 9.85 | 13.89, 13.89 | 7.39, 7.39 |
| +8 | 9.57, 9.57 | 13.34, 13.34 | 7.34, 7.34 |
| +9 | 9.30, 9.30 | 12.83, 12.83 | 7.31, 7.31 |
| +10 | 9.05, 9.05 | 12.37, 12.37 | 7.29, 7.29 |

| Corner | Power (dBm) | VOUT model (V) | VOUT transistors (V) | Difference (mV) | Transistor run |
|---|---|---|---|---|---|
| tt | -3 | 1.1991 | 1.1982 | +1.0 | at the clamp, 300 cycles |
| tt | +0 | 1.1991 | 1.1987 | +0.4 | at the clamp, 300 cycles |
| tt | +3 | 1.1991 | 1.1986 | +0.6 | at the clamp, 300 cycles |

| Corner | lowest power in regulation, 10uA (dBm) | lowest power in regulation, 100uA (dBm) | lowest power in regulation, 300uA (dBm) |
|---|---|---|---|
| tt | -7 | -4 | +1 |
| ss_cold | -6 | -3 | +1 |
| ff_hot | -8 | -4 | +0 |

VOUT is not monotonic in power below regulation, where the rectifier
cannot carry the load and the model's reference starts and stops as VRECT
crosses its start level; the figures there are the mean of a hiccup over
390-400 us, not a settled level, and the transistors were not run there.
At the lowest powers VRECT stays below the reference's start level and
VOUT at zero: -10 and -9 dBm at tt (VRECT 0.54-0.89 V), -10 to -7 dBm at
ss_cold (0.20-0.79 V).

## Trim yield on the model (`make yield`)

`make yield` runs, at tt, ss_cold and ff_hot in turn:

1. The bench yield_samples (model/records/ref_sample.sp) on 20 fixed-seed
   mismatch samples (seeds 1-20): the bandgap and the LDO from a 10 Ohm
   supply, 10 uA, at 27 C. Its post step prints the parameters that the
   model takes from its reference and LDO: VREF at code 16 and 1.6 V, the
   five bit steps, tc1 and tc2 about 27 C, VREF's line term, and the LDO's
   gain and line term.
2. The bench yield: the model fitted at the corner, the mean and covariance
   of the 20 samples' parameters, and 10000 parts drawn from that normal
   distribution with a fixed seed. Each part is the corner's fit with its
   own reference and LDO parameters. Every part goes through the production
   step (the trim procedure's production_trim, unchanged) on the model's
   DC VOUT at 27 C, 1.6 V and 100 uA. It is then judged at its code over
   VRECT 1.45-1.75 V in 50 mV steps and at -20, 0, 27, 50 and 85 C against
   the 2 % row (|VOUT - 1.20 V| at most 2 %).

The parts run 500 to an ngspice session, side by side on one supply. The
judging sweeps start at 1.6 V and step 10 mV towards each end, each point
from the one before, because from scratch Newton found no solution for
some parts below about 1.48 V. The yield counts the parts that pass the
production step and stay within 2 %. Figures are from the model, with each
corner's own fit; the spread of the samples is from the transistors (VOUT
at code 16, 10 uA). The run was on the sources of commit 9ad4f4f,
2026-12-25, 32 minutes for the three corners run beside other work; every
figure of the table is the same as in the run on commit c8ccca9 before the
limiter's lead was cut.

| Corner | Samples | Draws | VOUT before trim, samples (mean, sigma) | VOUT before trim, draws (mean, sigma, range) | Pass | Fail | Refused | Pass and within 2 % | Yield | Worst trimmed error, passed parts | Worst trimmed error, all |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 10000 | -1.228 %, 2.341 % | -1.248 %, 2.375 %, -9.84 to +7.15 % | 9993 | 0 | 7 | 9993 | 99.93 % | -0.975 % | -2.309 % (part 4153) |
| ss_cold | 20 | 10000 | -1.149 %, 2.572 % | -1.170 %, 2.607 %, -10.73 to +8.07 % | 9988 | 0 | 12 | 9988 | 99.88 % | -1.034 % | -3.378 % (part 4153) |
| ff_hot | 20 | 10000 | -1.794 %, 2.172 % | -1.840 %, 2.204 %, -9.83 to +5.97 % | 9993 | 0 | 7 | 9993 | 99.93 % | -1.087 % | -2.175 % (part 4153) |

The refused parts (7 at tt and ff_hot, 12 at ss_cold) are out of the
trim's reach: their VOUT at code 16 is 8.8-10.7 % low, and code 31, the
highest, predicts more than the step's 0.5 % below 1.20 V. The
worst trimmed error of all parts is one of these. Every part that passed
stays within 1.1 % over supply and temperature. The same draw (part 4153)
is the worst at every corner because the corners draw from the same seed
and their spreads are alike. The model
holds the LDO's gain constant over temperature, so an offset of the LDO
that drifts with temperature is not in these figures.

## Reader commands: the least feed on the model (`make command-feed`)

`make command-feed` runs the bench command_feed of benches/outside_ci.toml
at tt, ss_cold and ff_hot, one corner after the other, with two ngspice
runs at a time. At each corner the Verilog-A model is first fitted from
that corner's block benches (the model bench's own fit, on the extracted
rectifier and the schematic blocks). Then, with 6.8 nF on VRECT and 10,
100 and 300 uA on VOUT (120 kOhm, 12 kOhm and 4 kOhm, with 100 pF):

- The feed is the available carrier power of the model's rectifier. Its
  fitted line I = isc(P) - g(P) VRECT at P dBm is a source into VRECT,
  scaled by the carrier's envelope (a PWL source) as the command bench
  scales its stand-in, so it gives nothing in a low pulse. The model's own
  rectifier card runs at -60 dBm and adds its storage only.
- Each point starts the macro from zero on its feed and sends the command
  bench's command after 4 ms (model) or 1 ms (transistors): a 12.5 us
  delimiter and four data-0 symbols at Tari 25 us with 13.1 us low pulses,
  1.5 us edges (model/records/command.sp).
- A feed carries the command when VOUT stays within 2 % of 1.20 V and RDY
  above 0.9 VRECT from the delimiter's falling edge to 40 us after the last
  symbol, as the command rows read it. VRECT must have settled before the
  command (within 0.5 mV over the 50 us before it). A point where it still
  moves with VOUT in its band cannot be decided, and one whose VOUT is out
  of its band before the command does not carry.
- The search is a bisection of -10 to +10 dBm by count. The ends come
  first: +10 dBm must carry and -10 dBm must not, or the search fails
  without a figure. Seven halvings follow, to a step of 20 dB / 2^7 =
  0.156 dB. The least feed was shown to carry, and the feed one step below
  it was shown not to.
- At tt and 100 uA the transistors (schematic blocks, extracted rectifier
  with its RF port idle) run the same deck at the model's least feed and
  one step below it. Where they disagree, the same bisection runs on the
  transistors over the 2.5 dB above, to the same step.

The run was on the sources of commit b2a555c (the LDO with its gate lead,
onset brake and folding sinks at W/L 4/4), 2026-12-25, 27 minutes for the
three corners beside other work (tt 19.9 minutes, most of them the
transistor runs; ss_cold 3.6, ff_hot 3.2). The target ends with an error,
because at 300 uA no feed up to +10 dBm carries the command at any corner,
so those searches give no figure. The tables are the run's own (`python3
model/command_feed.py gather`). Figures are from the model, each corner's
from its own fit, except the column of the transistors:

| Corner | Load | Least feed (dBm) | Its current at 1.85 V (uA) | VOUT's worst error (%) | VRECT's lowest (V) | VRECT at the command (V), drift over 50 us (mV) | One step below (dBm) | There |
|---|---|---|---|---|---|---|---|---|
| tt | 10uA | -6.56 | 28 | 0.65 | 1.200 | 1.528, +0.0 | -6.72 | does not carry, VOUT 13.04 %, VRECT down to 1.058 V, RDY high |
| tt | 100uA | -1.09 | 228 | 0.77 | 1.236 | 1.859, +0.0 | -1.25 | does not carry, VOUT 4.80 %, VRECT down to 1.194 V, RDY high |
| tt | 300uA | none | | | | | | undecided: no feed up to +10 carries the command; at +10.00 dBm does not carry, VOUT 10.15 %, VRECT down to 1.228 V, RDY high |
| ss_cold | 10uA | -5.78 | 26 | 0.54 | 1.273 | 1.577, +0.0 | -5.94 | does not carry, VOUT 3.32 %, VRECT down to 1.176 V, RDY high |
| ss_cold | 100uA | -0.62 | 224 | 1.52 | 1.255 | 1.861, +0.0 | -0.78 | does not carry, VOUT 6.92 %, VRECT down to 1.210 V, RDY high |
| ss_cold | 300uA | none | | | | | | undecided: no feed up to +10 carries the command; at +10.00 dBm does not carry, VOUT 31.04 %, VRECT down to 1.249 V, RDY high |
| ff_hot | 10uA | -7.34 | 24 | 1.21 | 1.225 | 1.559, +0.0 | -7.50 | does not carry, VOUT 3.11 %, VRECT down to 1.172 V, RDY high |
| ff_hot | 100uA | -1.41 | 231 | 1.21 | 1.233 | 1.848, +0.0 | -1.56 | does not carry, VOUT 4.15 %, VRECT down to 1.195 V, RDY high |
| ff_hot | 300uA | none | | | | | | undecided: no feed up to +10 carries the command; at +10.00 dBm does not carry, VOUT 9.43 %, VRECT down to 1.212 V, RDY high |

| Corner, load | Feed (dBm) | Model | Transistors |
|---|---|---|---|
| tt, 100uA | -1.09 | carries, VOUT 0.77 %, VRECT down to 1.236 V, RDY high | does not carry, VOUT 3.18 %, VRECT down to 1.224 V, RDY high |
| tt, 100uA | -1.25 | does not carry, VOUT 4.80 %, VRECT down to 1.194 V, RDY high | does not carry, VOUT 5.88 %, VRECT down to 1.182 V, RDY high |
| tt, 100uA | -0.94 | not run | carries, VOUT 1.76 %, VRECT down to 1.268 V, RDY high |
| tt, 100uA | -0.78 | not run | carries, VOUT 1.02 %, VRECT down to 1.313 V, RDY high |
| tt, 100uA | -0.47 | not run | carries, VOUT 0.66 %, VRECT down to 1.409 V, RDY high |
| tt, 100uA | +0.16 | not run | carries, VOUT 0.56 %, VRECT down to 1.569 V, RDY high |
| tt, 100uA | +1.41 | not run | carries, VOUT 0.57 %, VRECT down to 1.565 V, RDY high |

Transistors' least feed at tt, 100uA: -0.94 dBm (237 uA at 1.85 V); -1.09 dBm does not carry.

- At the model's least feed at tt and 100 uA the transistors do not carry
  the command, and one step below it neither carries it. The transistors
  carry it from -0.94 dBm, one step above the model. As VRECT falls in the
  command, the transistors' VOUT sags by degrees (0.66 % at VRECT's lowest
  1.409 V, 1.02 % at 1.313 V, 1.76 % at 1.268 V, 3.18 % at 1.224 V), while
  the model's stays within 0.8 % down to 1.236 V and then drops away
  (4.80 % at 1.194 V).
- At every least feed VRECT falls to 1.20-1.27 V in the command, below the
  1.45 V of the operating range, where the model has not been held to the
  transistors. On the transistors at tt and 100 uA VRECT stays above
  1.45 V from a feed between -0.47 dBm (lowest 1.409 V) and +0.16 dBm
  (1.569 V).
- At 10 uA the least feed holds VRECT below the clamp before the command
  (1.53-1.58 V), where the feed meets the macro's draw. Its current at the
  clamp (24-28 uA) is under the macro's own draw and the load, as the
  rectifier gives more at a lower VRECT.
- At 300 uA the load and the macro draw about 320 uA for about 14.6 us
  without feed in each low pulse (13.1 us and half of each edge), which
  takes 0.69 V from 6.8 nF, so VOUT leaves its band whatever the feed
  between the pulses (design notes, reader commands).
- Against the run on commit 3a1a04a (the LDO's first cascode
  compensation), the least feeds moved by at most one step (ff_hot, 10 uA:
  -7.34 dBm, was -7.50 dBm); the transistors' least feed at tt and 100 uA
  is the same, -0.94 dBm.
- Not run: the transistors at 10 uA and at ss_cold and ff_hot. The model's
  rectifier takes no current without a carrier. The transistor deck keeps
  the extracted rectifier on VRECT with its RF port idle, as the command
  bench does, so its reverse current (not measured here) is in the
  transistors' figures only.

## Reader command curve (`make command-curve`)

`make command-curve` runs the command bench (benches/command.sp) as it
stands at tt, ss_cold and ff_hot, two at a time, with one more control
block that writes its waveforms, and draws doc/plots/command.png
(doc/command_curve.py). The run was on the sources of commit b2a555c,
2026-12-25, 3.8 minutes for the three corners (schematic blocks with wire
loads, extracted rectifier). It printed the same figures as the command
rows of the whole run on commit 7c5e78c (the same circuits): VOUT within
0.58 %, 0.55 % and 1.14 % of 1.20 V, RDY high throughout, VRECT between
1.560 and 1.860 V (tt), 1.561 and 1.861 V (ss_cold), 1.545 and 1.850 V
(ff_hot).
