"""The command bench's curve (doc/command_curve.py): thinning and its runs."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import command_curve as cc  # noqa: E402


def wave(n=101, step=0.02e-6):
    times = [k * step for k in range(n)]
    return {"time": times, "vout": [1.2 + k * 1e-4 for k in range(n)], "vrect": [1.8] * n, "rdy": [1.8] * n,
            "env": [1.0] * n}


def test_thin_keeps_spacing_the_start_and_the_end():
    out = cc.thin(wave(), 0.5e-6, spacing=0.1e-6)
    # samples every 20 ns from 0.5 us: every fifth, 0.5 to 2.0 us, the last kept
    assert out["time"] == pytest.approx([k * 0.1e-6 for k in range(5, 21)], abs=1e-15)
    assert out["vout"][0] == pytest.approx(1.2 + 25e-4) and out["vout"][-1] == pytest.approx(1.2 + 100e-4)
    assert set(out) == {"time", "vout", "vrect", "rdy", "env"}


def test_thin_past_the_end_fails():
    with pytest.raises(cc.CurveError):
        cc.thin(wave(), 5e-6)


def run(tmp_path, corner, commit="abc1234", **extra):
    folder = tmp_path / "spec" / "command_curve" / corner
    folder.mkdir(parents=True)
    data = {"corner": corner, "commit": commit, "date": "2026-12-25", "figures": {}, "command_from_s": 0.0,
            "wave": wave()}
    data.update(extra)
    (folder / cc.RESULT).write_text(json.dumps(data))


def test_load_runs(tmp_path):
    for corner in cc.CORNERS:
        run(tmp_path, corner)
    runs, commit = cc.load_runs(str(tmp_path))
    assert list(runs) == list(cc.CORNERS) and commit == "abc1234"


def test_a_missing_corner_or_other_sources_fail(tmp_path):
    run(tmp_path, "tt")
    run(tmp_path, "ss_cold")
    with pytest.raises(cc.CurveError):
        cc.load_runs(str(tmp_path))
    run(tmp_path, "ff_hot", commit="def5678")
    with pytest.raises(cc.CurveError, match="different sources"):
        cc.load_runs(str(tmp_path))


def test_a_run_in_the_wrong_folder_fails(tmp_path):
    run(tmp_path, "tt")
    run(tmp_path, "ss_cold")
    folder = tmp_path / "spec" / "command_curve" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / cc.RESULT).write_text(json.dumps({"corner": "tt", "commit": "abc1234"}))
    with pytest.raises(cc.CurveError, match="holds tt"):
        cc.load_runs(str(tmp_path))
