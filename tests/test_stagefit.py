"""Tests of kenrail.stagefit."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kenrail import stagefit as sf  # noqa: E402
from kenrail.stagefit import FitError  # noqa: E402

from test_measure import write_wrdata  # noqa: E402


FREQ = np.logspace(1, 9, 161)
W = 2 * np.pi * FREQ


def damper(g, c, rd, cd):
    return g + 1j * W * c + 1j * W * cd / (1 + 1j * W * rd * cd)


def stage1_curve(v, up, down, gm1, fb=0.6):
    """Tanh-like N1 current with plateaus up (FBG low) and -down (FBG high), slope -gm1 at fb."""
    x = fb - v
    return np.where(x > 0, up * np.tanh(gm1 * x / up), down * np.tanh(gm1 * x / down))


def write_ea(folder, itail=5e-6, down=None, gm1=29e-6, g1=0.5e-6, c1=0.2e-12, rd=10e3,
             cd=1e-12, gmm=65e-6, cm=0.6e-12):
    v = np.arange(0, 1.2, 2e-3)
    write_wrdata(folder / "stage1.dat", "v-sweep", v,
                 {"in1": stage1_curve(v, itail, itail if down is None else down, gm1)})
    write_wrdata(folder / "n1.dat", "frequency", FREQ, {"y1": damper(g1, c1, rd, cd)})
    ym = gmm + 1j * W * cm
    write_wrdata(folder / "n1m.dat", "frequency", FREQ,
                 {"ym": ym, "gmir": np.full(len(FREQ), -0.99 * gmm, dtype=complex)})


def write_stage2(folder, i2q=32e-6, i2max=70e-6, gm2=200e-6, v1q=0.81, g2=2e-6, c2=0.06e-12):
    v = np.arange(0, 1.4, 5e-3)
    pull_down = sf.logistic(v, i2max, i2q, gm2, v1q)
    write_wrdata(folder / "stage2.dat", "v-sweep", v, {"ing": i2q - pull_down})
    write_wrdata(folder / "ng.dat", "frequency", FREQ, {"yg": g2 + 1j * W * c2})


def buffer_curves(v, ibuf, gm, v_op):
    """Softplus channel current with value ibuf and slope -gm at v_op."""
    width = 0.02 if gm > 300e-6 else 0.05
    target = ibuf / (gm * width)
    lo, hi = -20.0, 20.0
    for _ in range(100):
        x = (lo + hi) / 2
        ratio = math.log1p(math.exp(x)) * (1 + math.exp(-x))
        lo, hi = (x, hi) if ratio < target else (lo, x)
    scale = ibuf / math.log1p(math.exp(x))
    channel = scale * np.logaddexp(0, (v_op + width * x - v) / width)
    return ibuf + 2e-6 - channel, ibuf - channel


def write_cbuf(folder, ibuf_inner=29e-6, ibuf_outer=29e-6, gmi=130e-6, gmo=780e-6, ci=1.38e-12,
               co=1.95e-12, rd=10.6e3, cd=0.99e-12):
    for name, ibuf, gm, v_op in (("inner.dat", ibuf_inner, gmi, 0.45),
                                 ("outer.dat", ibuf_outer, gmo, 0.48)):
        v = np.arange(v_op - 0.2, v_op + 0.5, 2e-3)
        drain, source = buffer_curves(v, ibuf, gm, v_op)
        write_wrdata(folder / name, "v-sweep", v, {"idrain": drain, "isource": source})
    f = np.logspace(3, 8, 101)
    write_wrdata(folder / "ci.dat", "frequency", f, {"ici": 1j * 2 * np.pi * f * ci})
    write_wrdata(folder / "co.dat", "frequency", f, {"ico": 1j * 2 * np.pi * f * co})
    current = np.arange(0, 2.5e-6, 0.5e-6)
    write_wrdata(folder / "rd.dat", "i-sweep", current, {"vnd": rd * current})
    write_wrdata(folder / "damper.dat", "frequency", FREQ, {"yd": damper(1e-6, 0.11e-12, rd, cd)})
    write_lines(folder)


def write_lines(folder, lines=(("vbi", 1.23, 2e-6, 3.2e-6, 0.09e-12, 0.0),
                               ("vbo", 1.17, 2e-6, 3.3e-6, 0.18e-12, 0.1e-12))):
    """Gate lines: a diode of the given slope above its knee fed by a current, and capacitances."""
    f = np.logspace(3, 8, 101)
    w = 2 * np.pi * f
    for name, level, feed, slope, ground, coupling in lines:
        v = np.arange(0, level + 0.3, 2e-3)
        knee = level - feed / slope
        current = slope * 0.03 * np.logaddexp(0, (v - knee) / 0.03) - feed
        write_wrdata(folder / f"{name}.dat", "v-sweep", v, {"iline": current})
        write_wrdata(folder / f"{name}_ac.dat", "frequency", f,
                     {"yline": slope + 1j * w * (ground + coupling),
                      "ysource": 1e-4 + 1j * w * coupling})


def close(value, expected, tol=0.02):
    return abs(value / expected - 1) < tol


# ---------------------------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------------------------

def test_ea_known_answer(tmp_path):
    write_ea(tmp_path)
    values = sf.fit_ea(tmp_path)
    expected = {"itail": 5e-6, "gm1": 29e-6, "g1": 0.5e-6, "c1": 0.2e-12, "gmm": 65e-6,
                "cm": 0.6e-12}
    for name, value in expected.items():
        assert close(values[name], value), (name, values[name])


def test_ea_tail_is_the_wake_side(tmp_path):
    write_ea(tmp_path, itail=5e-6, down=7e-6)
    assert close(sf.fit_ea(tmp_path)["itail"], 5e-6)
    write_ea(tmp_path, itail=7e-6, down=5e-6)
    assert close(sf.fit_ea(tmp_path)["itail"], 7e-6)


def test_ea_sign_of_gm1(tmp_path):
    write_ea(tmp_path, gm1=-29e-6)
    with pytest.raises(FitError):
        sf.fit_ea(tmp_path)


def test_ea_without_plateau(tmp_path):
    write_ea(tmp_path, itail=50e-6)
    with pytest.raises(FitError, match="plateau"):
        sf.fit_ea(tmp_path)


def test_stage2_known_answer(tmp_path):
    write_stage2(tmp_path)
    values = sf.fit_stage2(tmp_path)
    expected = {"i2q": 32e-6, "i2max": 70e-6, "gm2": 200e-6, "g2": 2e-6, "c2": 0.06e-12}
    for name, value in expected.items():
        assert close(values[name], value), (name, values[name])
    assert abs(values["v1q"] - 0.81) < 1e-3


def test_stage2_bound_in_both_orders(tmp_path):
    write_stage2(tmp_path, i2max=50e-6)
    assert close(sf.fit_stage2(tmp_path)["i2max"], 50e-6)
    write_stage2(tmp_path, i2max=120e-6)
    assert close(sf.fit_stage2(tmp_path)["i2max"], 120e-6)


def test_stage2_pull_down_too_weak(tmp_path):
    write_stage2(tmp_path, i2max=35e-6, gm2=20e-6)
    with pytest.raises(FitError):
        sf.fit_stage2(tmp_path)


def test_cbuf_known_answer(tmp_path):
    write_cbuf(tmp_path)
    values = sf.fit_cbuf(tmp_path)
    expected = {"ibuf": 29e-6, "gmi": 130e-6, "gmo": 780e-6, "ci": 1.38e-12, "co": 1.95e-12,
                "rd": 10.6e3, "cd": 0.99e-12, "iexcess": 2e-6, "vsiq": 0.45, "vsoq": 0.48}
    for name, value in expected.items():
        assert close(values[name], value), (name, values[name])


def test_gate_lines_known_answer(tmp_path):
    write_cbuf(tmp_path)
    values = sf.fit_cbuf(tmp_path)
    expected = {"ibi": 2e-6, "ibo": 2e-6, "gbi": 3.2e-6, "gbo": 3.3e-6, "vbiq": 1.23,
                "vboq": 1.17, "cbi": 0.09e-12, "cbo": 0.18e-12, "cgo": 0.1e-12}
    for name, value in expected.items():
        assert close(values[name], value), (name, values[name])
    assert values["cgi"] == 0.0


def test_gate_line_sweep_must_start_at_zero(tmp_path):
    write_cbuf(tmp_path)
    v = np.arange(0.3, 1.5, 2e-3)
    write_wrdata(tmp_path / "vbo.dat", "v-sweep", v, {"iline": 3.3e-6 * (v - 1.17)})
    with pytest.raises(FitError, match="starts at"):
        sf.fit_cbuf(tmp_path)


def test_cbuf_mean_of_unequal_buffers(tmp_path):
    write_cbuf(tmp_path, ibuf_inner=20e-6, ibuf_outer=30e-6)
    assert close(sf.fit_cbuf(tmp_path)["ibuf"], 25e-6)
    write_cbuf(tmp_path, ibuf_inner=30e-6, ibuf_outer=20e-6)
    assert close(sf.fit_cbuf(tmp_path)["ibuf"], 25e-6)


def test_cbuf_gm_order(tmp_path):
    write_cbuf(tmp_path, gmi=700e-6, gmo=140e-6)
    values = sf.fit_cbuf(tmp_path)
    assert close(values["gmi"], 700e-6) and close(values["gmo"], 140e-6)


def test_damper_time_constant():
    f = FREQ
    for rd, cd in ((5e3, 2e-12), (40e3, 0.5e-12)):
        g, c, rd_fit, cd_fit = sf.damped_admittance("", f, damper(1e-6, 0.2e-12, rd, cd), 100e6)
        assert close(rd_fit, rd) and close(cd_fit, cd) and close(c, 0.2e-12)


def test_crossing_more_than_once():
    x = np.linspace(0, 1, 101)
    with pytest.raises(FitError, match="more than once"):
        sf._crossing(x, np.sin(6 * np.pi * x), 0.0, "p", "a sine")


# ---------------------------------------------------------------------------------------------
# missing and garbled files
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, writer, name", [
    ("ea.sp", write_ea, "n1m.dat"),
    ("stage2.sp", write_stage2, "stage2.dat"),
    ("cbuf.sp", write_cbuf, "rd.dat"),
])
def test_missing_file(tmp_path, deck, writer, name):
    writer(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FitError, match="no such file"):
        sf.FITS[deck](tmp_path)


@pytest.mark.parametrize("deck, writer, name", [
    ("ea.sp", write_ea, "stage1.dat"),
    ("stage2.sp", write_stage2, "ng.dat"),
    ("cbuf.sp", write_cbuf, "outer.dat"),
])
def test_garbled_file(tmp_path, deck, writer, name):
    writer(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="not a number"):
        sf.FITS[deck](tmp_path)


def test_wrong_vector(tmp_path):
    write_stage2(tmp_path)
    v = np.arange(0, 1.4, 5e-3)
    write_wrdata(tmp_path / "stage2.dat", "v-sweep", v, {"other": v})
    with pytest.raises(FitError):
        sf.fit_stage2(tmp_path)


def test_command_line(tmp_path):
    write_cbuf(tmp_path)
    run = subprocess.run([sys.executable, "-m", "kenrail.stagefit", "cbuf.sp", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "rd = " in run.stdout
    (tmp_path / "ci.dat").unlink()
    run = subprocess.run([sys.executable, "-m", "kenrail.stagefit", "cbuf.sp", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout.startswith("ERROR:")
