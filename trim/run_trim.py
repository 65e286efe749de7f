#!/usr/bin/env python3
"""The `trim` bench: the production procedure on one mismatch sample.

Run by signoff once per corner and sample, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. One ngspice session: the procedure
trims at 27 C and VRECT 1.6 V (each reading from a ramp of VRECT, never from
.op), then the chosen code is swept over VRECT 1.45/1.6/1.75 V at -20, 27 and
85 C with 100 uA. Prints `name = value`; exits non-zero on any failure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from trim.procedure import TrimError, trim, worst_error_pct  # noqa: E402
from trim.spice import Session, SpiceError  # noqa: E402

TARGET = 1.20
TRIM_TEMP, TRIM_VRECT = 27, 1.6
SWEEP_TEMPS = (-20, 27, 85)
SWEEP_VRECT = (1.45, 1.6, 1.75)
# measurement windows at the end of each level of the staircase (seconds); the
# first level lasts 150 us: RDY comes 10-25 us after power-up and the
# limiter's hand-over from its coarse clamp (which the 10 Ohm tester supply
# would otherwise be fighting at ff) takes up to about 100 us more
WINDOWS = ((148e-6, 150e-6), (158e-6, 160e-6), (168e-6, 170e-6))
VREF_STARTED = 0.45   # below this the reference has not started


def build_deck(root, out):
    parts = [open(os.environ["SIGNOFF_HEADER"]).read(), open(os.environ["SIGNOFF_NETLIST"]).read(),
             f".include {root}/cells/nanoharvest.spice\n", f".include {root}/benches/fixture.spice\n",
             open(f"{root}/trim/instrument.sp").read(),
             # the staircase's level ends are the measurement windows' ends
             ".param " + " ".join(f"t{k + 1}={b}" for k, (_, b) in enumerate(WINDOWS)) + "\n"]
    with open(out, "w") as f:
        f.write("* nanoharvest trim instrument\n" + "\n".join(parts) + "\n.end\n")


class Instrument:
    def __init__(self, session):
        self.s = session

    def run(self, code, temp, levels, t_stop):
        s = self.s
        v1, v2, v3 = levels
        s.cmd(f"alterparam code={code}")
        s.cmd(f"alterparam v1={v1}")
        s.cmd(f"alterparam v2={v2}")
        s.cmd(f"alterparam v3={v3}")
        s.cmd("reset")
        s.cmd(f"option temp={temp}")
        s.cmd(f"tran 20n {t_stop} 0 50n")
        out = []
        for k, (a, b) in enumerate(WINDOWS):
            if b > t_stop * 1.0001:
                break
            s.cmd(f"meas tran vo{k} avg v(vout) from={a} to={b}")
            s.cmd(f"meas tran vr{k} avg v(xdut.vref) from={a} to={b}")
            if s.value(f"vr{k}") < VREF_STARTED:
                raise SpiceError(f"code {code}, {temp} C: reference not started "
                                 f"(VREF {s.value(f'vr{k}'):.3f} V)")
            out.append(s.value(f"vo{k}"))
        return out

    def vout(self, code):
        return self.run(code, TRIM_TEMP, (TRIM_VRECT,) * 3, WINDOWS[0][1])[0]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(work, "trim.cir")
    build_deck(root, deck)
    session = Session()
    session.load(deck)
    inst = Instrument(session)
    result = trim(inst.vout, TARGET)
    readings = []
    for temp in SWEEP_TEMPS:
        for vr, vo in zip(SWEEP_VRECT, inst.run(result["code"], temp, SWEEP_VRECT, WINDOWS[-1][1])):
            print(f"# {temp} C, VRECT {vr} V: VOUT {vo:.5f} V ({(vo - TARGET) / TARGET * 100:+.2f} %)")
            readings.append(vo)
    worst = worst_error_pct(readings, TARGET)
    print(f"code = {result['code']}")
    print(f"vout_pretrim_pct = {(result['vmid'] - TARGET) / TARGET * 100:.4f}")
    print(f"vout_trimmed_pct = {result['error_pct']:.4f}")
    print(f"step_min_mv = {min(result['steps']) * 1e3:.4f}")
    print(f"vout_err_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, TrimError, KeyError, OSError) as exc:
        print(f"trim failed: {exc}", file=sys.stderr)
        sys.exit(1)
