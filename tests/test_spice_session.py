"""The trim instrument's ngspice session (trim/spice.py): known answers and failures.

Each case runs in a child process, since one process holds one ngspice session.
"""
import os
import subprocess
import sys
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "divider.cir")


def run(body):
    code = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {ROOT!r})
        from trim.spice import Session, SpiceError
        s = Session()
        s.load({DECK!r})
    """) + textwrap.dedent(body)
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)


def test_divider_and_alterparam():
    r = run("""
        s.cmd("op"); print("a", s.value("v(b)"))
        s.cmd("alterparam rtop=1k"); s.cmd("reset"); s.cmd("op"); print("b", s.value("v(b)"))
    """)
    assert r.returncode == 0, r.stderr
    vals = dict(line.split() for line in r.stdout.splitlines() if line[:2] in ("a ", "b "))
    assert float(vals["a"]) == pytest.approx(0.5, rel=1e-6)
    assert float(vals["b"]) == pytest.approx(0.75, rel=1e-6)


def test_sweep_vector():
    r = run("""
        s.cmd("dc v1 0 1.5 0.5")
        print("v", *s.vector("v(b)"))
        print("x", *s.vector("v-sweep"))
    """)
    assert r.returncode == 0, r.stderr
    rows = {line.split()[0]: [float(x) for x in line.split()[1:]]
            for line in r.stdout.splitlines() if line[:2] in ("v ", "x ")}
    # v(b) = V1 / 3 at each point, in sweep order (a swapped or halved divider fails)
    assert rows["x"] == pytest.approx([0.0, 0.5, 1.0, 1.5], abs=1e-9)
    assert rows["v"] == pytest.approx([0.0, 0.5 / 3, 1.0 / 3, 0.5], abs=1e-9)


def test_missing_vector_raises():
    r = run("""
        s.cmd("op")
        for get in (s.value, s.vector):
            try:
                get("v(nonexistent)")
            except SpiceError:
                print("raised")
    """)
    assert r.stdout.count("raised") == 2, r.stderr


def test_failed_measure_raises():
    r = run("""
        s.cmd("tran 1n 10n")
        try:
            s.cmd("meas tran x avg v(nonexistent) from=0 to=10n")
        except SpiceError:
            print("raised")
    """)
    assert "raised" in r.stdout, r.stderr


def test_garbled_deck_raises(tmp_path):
    bad = tmp_path / "bad.cir"
    bad.write_text("* garbled\nR1 a\n.end\n")
    code = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {ROOT!r})
        from trim.spice import Session, SpiceError
        s = Session()
        try:
            s.load({str(bad)!r}); s.cmd("op")
        except SpiceError:
            print("raised")
    """)
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    assert "raised" in r.stdout, r.stdout + r.stderr
