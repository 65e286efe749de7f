# Run records

Runs kept outside CI, each with the sources it ran on. Figures are from the
schematic (ngspice, SKY130 models) unless a line says otherwise.

## Crossed corners (`make crossings`, outside CI)

The crossings of process and temperature that the ranges allow
(benches/crossings.toml: ss_cold with R and C low, ff_hot with R and C high,
ff_hot at 1.45 V, ss at 85 C and 1.45 V with R and C high, ff at -20 C and
1.75 V with R and C low), once each, no mismatch, on the sources of commit
b652c58 (schematic blocks, extracted rectifier), about 5 minutes. Worst
figure of each row at each crossing (the locked limits; psrr_stretch is a
stretch row):

| Row | ss_cold_rclow | ff_hot_rchigh | ff_hot_145 | ss_hot_145 | ff_cold_175 |
|---|---|---|---|---|---|
| chain_vout (%) | **100** (preset) | 0.73 | 0.34 | 0.20 | 0.52 |
| chain_vrect (V) | 1.836 | 1.845 | 1.850 | 1.856 | 1.847 |
| startup (us) | 6.94 | 9.53 | 6.37 | **10.26** | 6.17 |
| startup_slow (%) | 0.0002 | 0.0003 | 0.0004 | 0.0003 | 0.0003 |
| dropout (V) | 1.192 | 1.189 | 1.188 | 1.194 | 1.194 |
| ldo_pm (deg) | 56.2 | 53.7 | 50.8 | 57.1 | 50.5 |
| iq (uA) | 23.6 | 17.6 | 23.0 | **3732** | 23.7 |
| psrr_stretch (dB) | 18.9 | 16.9 | 18.3 | 14.1 | 22.5 |
| trim_reach_down / up (%) | 9.69 / 9.05 | 9.71 / 9.08 | 9.69 / 9.05 | 9.69 / 9.05 | 9.71 / 9.09 |
| trim_node (V) | 0.113 | 0.113 | 0.112 | 0.113 | 0.113 |
| trim_ron (%) | 0.63 | 0.43 | 0.67 | 0.60 | 0.32 |
| bgr_pm (deg) | 47.3 | 71.3 | 57.9 | 64.4 | 59.5 |
| lim_pm (deg) | 78.2 | 86.2 | 80.9 | 81.7 | 74.1 |
| lim_step_damping | **0.30** | 0.56 | 0.45 | 0.55 | **0.34** |
| lim_shunt_reach (mA) | 19.1 | 11.2 | 11.6 | 14.2 | 22.5 |
| onset_peak (V) | 1.853 | 1.846 | 1.847 | 1.765 | 1.850 |
| onset_reach (%) | 0.18 | 0.84 | 0.86 | 0.41 | 0.36 |
| onset_hold (%) | **5.06** | **3.21** | 1.96 | 1.00 | **7.42** |

- chain at ss_cold_rclow: no preset of the bench's list gave the
  regulating state (RDY high, VREF 0.55-0.65 V), so the bench reported
  100 %; the chain itself was not judged there.
- startup at ss_hot_145: the RDY-low clamp (1.50 V) holds the 1.6 V, 10 Ohm
  feed until the hand-over and slows VOUT's last approach.
- iq at ss_hot_145: RG, which ends the hand-over, climbs at about 7 mV/us
  there (13 mV/us at tt) and reaches VRECT only about 250 us after power-up,
  so at 140-150 us the coarse clamp still sinks the feed's current. It is a
  clamp current, not a quiescent one.
- lim_step_damping at ss_cold_rclow and ff_cold_175: the fine loop's ring
  after a feed step is damped less than a 45 deg margin there.
- onset_hold: the hand-over's dip, as at the design corners.

All five are listed in signoff/pending (key `crossings`).

## Carrier onset from zero (`make onset`, outside CI)

The whole macro from zero with a +3 dBm carrier switched on at t = 0
(L-match, 50 Ohm source, 100 uA + 100 pF, code 16), 120 us at 25 steps a
cycle, no preset (`make onset`; rows onset_rf_peak and onset_rf_reach of
benches/outside_ci.toml, both met), on the sources of commit 94a266b, before
the rectifier was drawn and the limiter's compensation changed; about 67
minutes for the three corners side by side. It has not been run on the
present design, whose run now lasts 200 us (about two hours a corner with
the extracted rectifier); its first 30 us are under "Device stress":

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
rectifier, sources of commit 88fbeb6, about 50 minutes for the six runs side
by side): the largest pair is VRECT to VSS at every corner and power, at the
coarse clamp before RDY.

| Corner | +3 dBm | +6 dBm | RDY at |
|---|---|---|---|
| tt | 1.680 V | 1.681 V | 14.9 / 14.5 us |
| ss_cold | 1.833 V | 1.834 V | 23.0 / 22.2 us |
| ff_hot | 1.493 V | 1.496 V | 9.9 / 9.7 us |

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

`make plots` on the sources of commit e204621 (schematic blocks with wire
loads, extracted rectifier; the PCE curves on the extracted rectifier
alone), 2026-12-24, 39 minutes with two corners at a time. Each corner's
run took 24.9 minutes (tt), 27.8 minutes (ss_cold) and 14.1 minutes
(ff_hot), most of it in the PCE points. The curves and their reading are in
the datasheet. Figures it printed:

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

These records ran on the model as it stood at commit 2ece862. Three faults
they met were mended afterwards (design notes, Verilog-A model): the chain
deck's block means (so the VOUT curve has no transistor points), the
ss_cold fit stopping on a level with RDY low (so ss_cold has no record),
and the fine shunt conducting with VRECT and RDY both at 0 V (the zeros
below regulation). The records were not rerun on the mended model; the
model bench's own comparison with the transistors at -3, 0 and +3 dBm is
in the README's results.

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

Every figure of this section comes from the model, each corner's from that
corner's own fit. The run was on the sources of commit 2ece862, 2026-12-24,
12 minutes for the three corners.

![VOUT against available power](plots/vout_pav.png)

![Turn-on against available power](plots/turn_on_pav.png)

The ss_cold corner has no record. Its fit stopped with "RL 120000: RDY low
at VRECT 1.050 V": the supply bench steps VRECT down to 1.0 V, the reference
drops RDY at 1.05 V at ss_cold, and the fit refuses any level with RDY low.
The figures below are those of tt and ff_hot.

VOUT (V) at 10 / 100 / 300 uA, then the turn-on at 100 uA, the transistor
points and the lowest power from which VOUT stays within 2 % at every
higher power:

| Power (dBm) | tt VOUT (V) 10 / 100 / 300 uA | ff_hot VOUT (V) 10 / 100 / 300 uA |
|---|---|---|
| -10 | 0.0000 / 0.0000 / 0.0000 | 0.4201 / 0.0498 / 0.0197 |
| -9 | 0.0000 / 0.0000 / 0.0000 | 0.0014 / 0.2314 / 0.1023 |
| -8 | 0.0051 / 0.0020 / 0.0013 | 1.1872 / 0.3744 / 0.1558 |
| -7 | 0.0000 / 0.2292 / 0.0796 | 1.1882 / 0.5155 / 0.2231 |
| -6 | 1.1978 / 0.4837 / 0.1916 | 1.1884 / 0.0012 / 0.2983 |
| -5 | 1.1979 / 0.0000 / 0.2699 | 1.1886 / 0.0000 / 0.3804 |
| -4 | 1.1980 / 1.1942 / 0.3837 | 1.1887 / 1.1877 / 0.4823 |
| -3 | 1.1981 / 1.1975 / 0.4131 | 1.1888 / 1.1881 / 0.5165 |
| -2 | 1.1981 / 1.1976 / 0.4686 | 1.1889 / 1.1883 / 0.0006 |
| -1 | 1.1982 / 1.1977 / 0.0000 | 1.1890 / 1.1885 / 0.0000 |
| +0 | 1.1982 / 1.1977 / 1.1732 | 1.1892 / 1.1886 / 1.1874 |
| +1 | 1.1982 / 1.1978 / 1.1972 | 1.1893 / 1.1888 / 1.1879 |
| +2 | 1.1983 / 1.1979 / 1.1974 | 1.1893 / 1.1888 / 1.1881 |
| +3 | 1.1983 / 1.1979 / 1.1974 | 1.1894 / 1.1889 / 1.1882 |
| +4 | 1.1983 / 1.1979 / 1.1975 | 1.1895 / 1.1890 / 1.1884 |
| +5 | 1.1984 / 1.1979 / 1.1976 | 1.1896 / 1.1891 / 1.1885 |
| +6 | 1.1984 / 1.1980 / 1.1976 | 1.1898 / 1.1893 / 1.1886 |
| +7 | 1.1984 / 1.1980 / 1.1977 | 1.1899 / 1.1894 / 1.1888 |
| +8 | 1.1985 / 1.1980 / 1.1977 | 1.1900 / 1.1896 / 1.1889 |
| +9 | 1.1985 / 1.1981 / 1.1977 | 1.1902 / 1.1897 / 1.1891 |
| +10 | 1.1985 / 1.1981 / 1.1978 | 1.1904 / 1.1899 / 1.1893 |

| Power (dBm) | tt turn-on (us), stays from (us) | ff_hot turn-on (us), stays from (us) |
|---|---|---|
| -10 | not within 2 % | not within 2 % |
| -9 | not within 2 % | not within 2 % |
| -8 | not within 2 % | not within 2 % |
| -7 | not within 2 % | not within 2 % |
| -6 | not within 2 % | not within 2 % |
| -5 | not within 2 % | not within 2 % |
| -4 | 18.93, 18.93 | 14.13, 14.13 |
| -3 | 17.29, 17.29 | 13.36, 13.36 |
| -2 | 16.30, 16.30 | 12.76, 12.76 |
| -1 | 15.44, 15.44 | 12.23, 12.23 |
| +0 | 14.67, 14.67 | 11.75, 11.75 |
| +1 | 14.07, 14.07 | 11.36, 11.36 |
| +2 | 13.53, 13.53 | 10.99, 10.99 |
| +3 | 13.03, 13.03 | 10.65, 10.65 |
| +4 | 12.61, 12.61 | 10.36, 10.36 |
| +5 | 12.22, 12.22 | 10.08, 10.08 |
| +6 | 11.86, 11.86 | 9.82, 9.82 |
| +7 | 11.54, 11.54 | 9.59, 9.59 |
| +8 | 11.25, 11.25 | 9.38, 9.38 |
| +9 | 10.97, 10.97 | 9.17, 9.17 |
| +10 | 10.71, 10.71 | 8.98, 8.98 |

| Corner | Power (dBm) | VOUT model (V) | VOUT transistors (V) | Difference (mV) | Transistor run |
|---|---|---|---|---|---|
| tt | -3 | 1.1975 | none | none | failed: the chain deck's block means (see below) |
| tt | +0 | 1.1977 | none | none | failed: the chain deck's block means (see below) |
| tt | +3 | 1.1979 | none | none | failed: the chain deck's block means (see below) |

| Corner | lowest power in regulation, 10uA (dBm) | lowest power in regulation, 100uA (dBm) | lowest power in regulation, 300uA (dBm) |
|---|---|---|---|
| tt | -6 | -4 | +1 |
| ff_hot | -8 | -4 | +0 |

Note that VOUT is not monotonic in power below regulation. Where the
rectifier cannot carry the load (for example -5 dBm at 100 uA, -1 dBm at
300 uA), the model's reference starts and stops as VRECT crosses its start
threshold (1.2 V), and VRECT swings between about 1.0 and 1.55 V. Once the
model's RDY rises during such a swing while VREF is low, the model's fine
shunt, whose level kclamp VREF is then near zero, pulls VRECT to zero and
holds it there, because the limiter model's RDY input reads half high at
VRECT = RDY = 0. The same shunt keeps VRECT at about -0.02 V at -10 and
-9 dBm at tt (10.9 uA of rectifier current against a shunt that conducts
at zero). The transistors were not run at these points. The zeros in the
table are therefore the model's and must not be read as the macro's; the
regulated points and the lowest power in regulation are not affected.

The three transistor points on the VOUT curve (whole chain at tt, -3, 0
and +3 dBm, 100 uA, the model bench's preset procedure) failed, so the
curve holds none. The chain deck of the model bench sets the carrier period
tp before its long transient and uses it after, where the vector is no
longer visible, so every block mean of the run fails ("RHS k * 100 * tp
invalid"). The gather step lists the three failures and the target exits
with an error.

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
at code 16, 10 uA). The run was on the sources of commit c8ccca9
(ff_hot with the reference model's headroom lag of commit ac74073, which
changes no DC solution), 2026-12-24, 35 minutes for the three corners run
beside other work.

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
