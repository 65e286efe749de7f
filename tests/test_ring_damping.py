"""The limiter bench's ring damping (lim_loop's step check): known answers and failures.

The bench's own lines, from `linearize` to the damping ratio, run on VRECT
traces of known damping drawn by a behavioural source.
"""
import math
import os
import re
import subprocess
import tempfile

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "lim_loop.sp")


def extractor():
    text = open(BENCH).read()
    start = text.index("  linearize v(vrect)")
    end = text.index("  if $okv lt 0.5", start)
    return text[start:end]


def ring(zeta):
    """Decay rate and ringing frequency of a 200 kHz pair of damping zeta."""
    w = 2 * math.pi * 200e3
    return w * zeta, w * math.sqrt(1 - zeta * zeta)


def zeta_of(expression):
    deck = "\n".join([
        "ring damping case",
        f"B1 vrect 0 V = time < 2u ? 1 : {expression}",
        "R1 vrect 0 1k",
        ".control",
        "tran 20n 42u 0 20n",
        "set v0s = 1",
        extractor(),
        'echo "zeta = $&zeta"',
        ".endc",
        ".end",
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.cir")
        with open(path, "w") as handle:
            handle.write(deck + "\n")
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120, cwd=folder)
    found = re.findall(r"^zeta = (\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    return float(found[-1])


def decaying(zeta):
    sigma, wd = ring(zeta)
    return f"1 + 1m * exp(-{sigma} * (time - 2u)) * sin({wd} * (time - 2u))"


def two_phase(first, second, halves):
    """A ring that decays as damping `first` for `halves` half periods, then
    as damping `second`, at the ringing frequency of the lighter one."""
    s1, _ = ring(first)
    s2, _ = ring(second)
    _, wd = ring(min(first, second))
    t1 = halves * math.pi / wd
    envelope = (f"(time - 2u < {t1} ? exp(-{s1} * (time - 2u)) : "
                f"exp(-{s1} * {t1} - {s2} * (time - 2u - {t1})))")
    return f"1 + 1m * {envelope} * sin({wd} * (time - 2u))"


@pytest.mark.parametrize("zeta", [0.42, 0.2])
def test_known_ring(zeta):
    assert zeta_of(decaying(zeta)) == pytest.approx(zeta, abs=0.02)


@pytest.mark.parametrize("first,second,halves", [(0.6, 0.2, 1), (0.2, 0.6, 3)])
def test_lightest_ring_in_either_order(first, second, halves):
    assert zeta_of(two_phase(first, second, halves)) == pytest.approx(0.2, abs=0.03)


def test_no_ring():
    assert zeta_of("1 + 1m * (1 - exp(-(time - 2u) / 1u))") == 1


def test_flat_trace_fails():
    assert zeta_of("1") == 0
