# RDY's supply condition

RDY should rise only once VRECT is above a level that the reference and the
LDO need (aimed at 1.2-1.35 V at every corner, below the lowest operating
VRECT, 1.45 V, and below the RDY-low clamp's 1.47 V at ff_hot), and be held
low below it, from zero, with no reference and at most about 0.2 uA once
settled. Not built yet: three detectors were tried on their own bench and
none met the window, so `bgr_startup` is unchanged and the pending row
`rdy_supply_condition` stays.

## Where RDY rises now

`signoff sim benches/outside_ci.toml rdy_ramp --corner C --samples 0`,
extracted rectifier, schematic of the rest, limiter as committed.

| Corner | supply 1 ms | supply 10 ms | 0.2 mA, 1 ms | 0.2 mA, 10 ms | rises | VOUT error | run time |
|---|---|---|---|---|---|---|---|
| tt | 1.003 V | 0.896 V | 0.915 V | 0.875 V | 1 | 0.24 % | 26 s |
| ss_cold | 0.973 V (VREF 0.07 V) | 1.065 V | 1.076 V | 1.062 V | 2 | 0.23 % | 57 s |
| ff_hot | 0.822 V | 0.699 V | 0.445 V (VREF 0.03 V) | 0.698 V | 2 | 2.58 % | 46 s |

The ff_hot error with the 0.2 mA source now reads 2.58 % (1 ms) and 2.07 %
(10 ms), down from 14.8 % in the earlier record: the limiter has changed
since. `rdy_ramp_reach` and `rdy_ramp_once` are still missed at ff_hot, and
`rdy_ramp_once` at ss_cold.

## What sets a bias-free threshold

Gate-source voltage of diode-connected kit devices at 10 nA (tt, ss_cold,
ff_hot). The narrow, long devices work near their zero-temperature point and
spread least:

| Device (w/l um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8 0.42/20 | 0.571 V | 0.622 V | 0.512 V |
| nfet_01v8_lvt 0.42/20 | 0.481 V | 0.540 V | 0.418 V |
| pfet_01v8 0.42/20 | 0.985 V | 1.025 V | 0.901 V |
| pfet_01v8_lvt 0.42/20 | 0.582 V | 0.759 V | 0.382 V |
| pfet_01v8_hvt 0.42/20 | 1.093 V | 1.201 V | 0.974 V |
| pnp_05v5 3.4 x 3.4 | 0.559 V | 0.669 V | 0.416 V |

Branch currents against VRECT (drain at VRECT/2, tt / ff_hot):

| Branch | 0.5 V | 1.2 V | 1.9 V |
|---|---|---|---|
| pfet_01v8 16 x 0.42/20, gate on VSS | 0.5 / 4.2 pA | 3.9 / 5.8 nA | 41 / 44 nA |
| pfet_01v8_lvt 16 x 0.42/20, gate on VSS | 245 pA / 1.4 nA | 17 / 22 nA | 79 / 84 nA |
| two nfet 0.42/20, upper gate on VRECT | 3.4 / 33 pA | 5.3 / 14 nA | 179 / 212 nA |

You need a pull-up that beats the sense's leakage below 0.5 V (only the lvt
one does) and yet stays below the sense near 1.25 V with a slope flatter than
the sense's; a gate on VSS gives neither with one device type.

## Attempts (detector alone, schematic, ramps of 1 ms and 10 ms to 2 V and back)

1. **Diode stack behind a limiter, mirrored against a regular pull-up.** A
   pfet_01v8 chain (8 x l=20, gate on VSS) feeds a pfet diode and an nfet
   diode; the nfet diode's copy pulls the sense node against a 16 x l=20
   pfet_01v8 chain. Below 1 V the pull-up conducts less than the copy's
   leakage, so the good flag rose above VRECT/2 at 0.64 V (tt), 0.94 V
   (ss_cold), 0.32 V (ff_hot) on the 1 ms ramp; 0.11-0.15 uA at 1.95 V,
   0.74 uA at ss_cold (crowbar in the inverter). Fails the hold from zero.
2. **nfet on VRECT over an nfet diode, lvt pull-up, and a pull-up switched in
   while the flag is low.** Hold from zero is firm (sense node within 0.02 V
   of VRECT from 0.4 to 1.2 V, flag below 1 uV), but the sense never wins:
   its node stays at 1.0-1.25 V up to 2 V, the inverter draws 0.30-0.47 uA
   at 2 V (tt) and 1.19 uA (ff_hot); with a regular 16 x l=20 pull-up plus a
   switched lvt 8 x l=20 the same. ss_cold did not converge (nfet w=0.42,
   l=20 at ss -20 C: use w=0.5).
3. **lvt pull-up (16 x l=20) alone against a stronger sense (w=0.5, l=5, 10
   or 20) with a switched parallel sense for hysteresis.** Clean single
   switching, no chattering, hold from zero firm, but the thresholds are too
   high and too spread: l=5 1.54 / 1.71 / 1.32 V (tt / ss_cold / ff_hot),
   l=10 1.69 / 1.84 / 1.48 V, l=20 1.97 V / no switch / 1.78 V; 0.18-0.48 uA
   at 1.85 V.

## Next

Set the threshold by a narrow pfet_01v8 plus nfet stack at about 10 nA,
where both sit near their zero-temperature point (spread +4/-9 % and
+9/-10 %), and draw its pull-up from a bounded current (a switched lvt
helper that cuts itself off above about 0.9 V, not a chain with its gate on
VSS). Then gate RDY with it (RDY = delay AND supply good, the delay's
capacitor emptied while the supply is low) and rerun `rdy_ramp`, `startup`,
`startup_slow`, `startup_offset`, `onset_dc`, `iq` and `chain`.
