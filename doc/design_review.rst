Design review: cases that held
==============================

A second reading of the plan and the specification found six cases. Each
one below held for the plan as it was written; each entry says, in short,
what goes wrong, what the design does about it now, and which run or row
shows it. Figures come from the schematic (ngspice, SKY130 models) unless a
line says otherwise. The first review's findings, R1 to R8, are tabled in
the project's review record, with the run that shows each.

1. Ready flag before the reference is valid
-------------------------------------------
The plan let the start-up raise RDY as soon as the PNP branch conducts. At
that moment VREF can still be a third of its final value, and the limiter,
once enabled, would regulate VRECT to about 3.1 x VREF, far below what the
reference needs: its 2 mA shunt empties the 30 pF storage in tens of
nanoseconds against a rectifier that gives well under 1 mA, the reference
loses its supply and the cycle repeats.

Now: ``bgr_startup`` releases its kick on the voltage across R1 and raises
RDY only after a delay (a 1 pF capacitor charged by a copy of the core
current: 13.9 us at tt, 19.5 us at ss_cold, 9.7 us at ff_hot), several times
the reference's settling after release; any loss of V(R1) empties the
capacitor and drops RDY at once. The limiter's error amplifier reaches the
shunt gate only through a switch that RDY closes. Rows: ``onset_peak`` and
``onset_reach`` of the project's configuration (the macro from zero with
the rectifier's output as a current source, 1 mA and 0.2 mA, at every
corner); the carrier onset itself runs outside CI (``make onset``).

2. One diode-stack clamp cannot cover all corners
-------------------------------------------------
A clamp built from two or three threshold drops moves by a few hundred
millivolts between ss at -20 C and ff at 85 C. If it stays off at 1.85 V at
ff_hot it sits above the devices' 1.95 V limit at ss_cold, and every
strong onset reaches it before the reference is up.

Now: while RDY is low a switch bypasses one element of the stack, so the
coarse clamp holds VRECT at 1.47 V (ff_hot) to 1.83 V (ss_cold), above the
reference's start-up supply and below 1.95 V; with RDY high the full stack
is off at 1.85 V. The switch is released slowly after RDY, so the clamp
level climbs to the fine loop's 1.85 V at about 0.01 V/us: a fast release
made VRECT jump and, through the reference, VOUT overshoot. Row
``onset_peak`` gates the peak (1.84 V worst, ss_cold).

3. A fixed release threshold on VA fails in the cold
----------------------------------------------------
At -20 C the PNPs barely conduct at VA = 0.4 V; node A equals node B and
the op-amp sees only its own offset, so about half the parts could be
released onto the off line of equilibria. No fixed VA threshold suits both
-20 C and 85 C.

Now: the release compares V(R1) = VB - VC, which is zero on the off line,
with a threshold that is PTAT like V(R1) itself. The project's row
``startup_offset`` runs the 1 ms ramp at -20 C with +3 mV and -3 mV in
series with the op-amp input, at every corner, each against the started
solution with the same offset. Its first run found a real off state: with
+3 mV at ss_cold, a core knocked off from a preset stayed off with the kick
on, because the 0.3 uA kick lifted VA only to 0.25 V, where the op-amp's
pair does not conduct, and the unbiased op-amp held the gate bus high. The
kick is now about 1 uA and the op-amp keeps a bias-free trickle of tail
current; the row is met at every corner.

4. Start-up rows that compare VOUT with itself
----------------------------------------------
Both start-up rows took the final value from the run's own end, so a core
that settled in a wrong state (VREF near 0.15 V) met both.

Now: each start-up bench first runs a separate reference from a preset
near the started state and accepts its end only when VREF lies within
0.55-0.65 V and V(R1) is at least 20 mV; a ramp run that does not reach
that value, or a reference that is not on the started branch, reports the
whole run as its settling time (``startup``) or 100 % (``startup_slow``,
``startup_offset``).

5. The model row below regulation would measure presets
-------------------------------------------------------
A chain-length run is 0.33 us; below regulation VOUT follows VRECT with a
time constant near 1.3 us, so a preset taken from the model would mostly
survive the run and the comparison would pass a model that is 60 mV off.

Not built yet: the model and its row. The rule it will follow: at each
point below regulation, run from one preset above and one below the
expected VOUT until the two agree within a few millivolts, and fail the
point if they do not. Listed in the pending list.

6. A model without start-up cannot give a turn-on time
------------------------------------------------------
The planned model had no storage, reference start-up delay, RDY or LDO
settling, so its turn-on time from carrier onset would come out 50 to 100
times too short while the level comparison still passed.

Not built yet: the model will carry storage, the reference's start-up
delay and the LDO's settling, fitted at each corner from the start-up
benches, and its turn-on time will be checked against the transistor
onset. Listed in the pending list.
