"""Tests of kenrail.frames."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from helpers import figures, run_module  # noqa: E402

from kenrail import frames as fr  # noqa: E402
from kenrail.measure import MeasureError  # noqa: E402

PERIOD = 40e-6
RISE = 1e-6
FALL = 31e-6
VFINAL = 1.2


def run_cli(*args):
    return run_module("kenrail.frames", *args)


def synthetic(taus, dips, step=5e-9):
    """Frames whose VOUT wakes as 1.2 V (1 - exp(-t/tau)) and dips by `dip` 10 us after EN rises.

    EN switches 0 to 1.8 V with 1 ns edges. VOUT holds until the frame ends and is zero before
    the next EN rise. The dip is a raised cosine 2 us wide.
    """
    count = len(taus)
    t = np.arange(0.0, count * PERIOD + step / 2, step)
    phase = np.mod(t, PERIOD)
    frame = np.minimum((t // PERIOD).astype(int), count - 1)
    en = 1.8 * np.clip((phase - RISE) / 1e-9, 0, 1) * np.clip((FALL + 1e-9 - phase) / 1e-9, 0, 1)
    tau = np.asarray(taus)[frame]
    dip = np.asarray(dips)[frame]
    since = np.maximum(phase - RISE - 0.5e-9, 0.0)
    on = phase >= RISE + 0.5e-9
    v = np.where(on, VFINAL * (1.0 - np.exp(-since / tau)), 0.0)
    bump = np.abs(phase - RISE - 10e-6) < 1e-6
    v = v - np.where(bump & on, dip * 0.5 * (1 + np.cos(math.pi * (phase - RISE - 10e-6) / 1e-6)), 0)
    return t, v, en


def wake_of(tau):
    return tau * math.log(VFINAL / fr.BAND)


def write(path, t, v, en):
    with open(path, "w") as handle:
        handle.write(" time              v(vout)           v(en)\n")
        for row in np.column_stack((t, v, en)):
            handle.write(" " + " ".join(f"{x: .10e}" for x in row) + "\n")
    return path


def test_known_answer():
    t, v, en = synthetic([0.2e-6] * 4, [0.03] * 4)
    result = fr.measure_frames(t, v, en, count=4)
    assert len(result) == 4
    for item in result:
        assert item.settled
        assert item.wake == pytest.approx(wake_of(0.2e-6), abs=10e-9)
        assert item.deviation == pytest.approx(0.03, abs=1e-4)
        assert item.deviation_at == pytest.approx(item.rise + 10e-6, abs=20e-9)


@pytest.mark.parametrize("worst", [0, 4])
def test_worst_frame_first_and_last(tmp_path, worst):
    taus = [0.15e-6] * 5
    dips = [0.02] * 5
    taus[worst] = 0.3e-6
    dips[4 - worst] = 0.05
    path = write(tmp_path / "frames.dat", *synthetic(taus, dips, step=10e-9))
    proc = run_cli(path, "--frames", 5)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    got = figures(proc.stdout)
    assert got["frames_wake_us"] == pytest.approx(wake_of(0.3e-6) * 1e6, abs=0.02)
    assert got["frames_dev_mv"] == pytest.approx(50.0, abs=0.2)
    assert got["frames_count"] == 5


def test_hundred_frames_by_default(tmp_path):
    path = write(tmp_path / "frames.dat", *synthetic([0.2e-6] * 100, [0.01] * 100, step=50e-9))
    proc = run_cli(path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["frames_count"] == 100


def test_wrong_frame_count_fails(tmp_path):
    path = write(tmp_path / "frames.dat", *synthetic([0.2e-6] * 3, [0.01] * 3, step=10e-9))
    proc = run_cli(path, "--frames", 4)
    assert proc.returncode != 0
    assert "ERROR: 3 frames found, 4 expected" in proc.stdout
    assert "frames_wake_us" not in proc.stdout
    with pytest.raises(MeasureError):
        fr.measure_frames(*synthetic([0.2e-6] * 3, [0.01] * 3), count=100)


def test_unfinished_frame_fails():
    t, v, en = synthetic([0.2e-6] * 2, [0.01] * 2)
    keep = t < PERIOD + 20e-6
    with pytest.raises(MeasureError, match="does not fall"):
        fr.measure_frames(t[keep], v[keep], en[keep], count=2)


@pytest.mark.parametrize("name", ["missing.dat", "tran_garbled.dat", "tran_empty.dat",
                                  "tran_no_header.dat"])
def test_bad_input_fails(name):
    proc = run_cli(CASES / name)
    assert proc.returncode != 0
    assert proc.stdout.splitlines()[-1].startswith("ERROR:")
    assert "frames_wake_us" not in proc.stdout


def test_missing_en_column_fails(tmp_path):
    t, v, _ = synthetic([0.2e-6], [0.01], step=10e-9)
    path = tmp_path / "frames.dat"
    with open(path, "w") as handle:
        handle.write(" time v(vout)\n")
        for row in np.column_stack((t, v)):
            handle.write(" " + " ".join(f"{x: .10e}" for x in row) + "\n")
    proc = run_cli(path, "--frames", 1)
    assert proc.returncode != 0
    assert "no column 'v(en)'" in proc.stdout
