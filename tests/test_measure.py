"""Tests of kenrail.measure."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from helpers import figures, run_module  # noqa: E402

from kenrail import measure as ms  # noqa: E402
from kenrail.measure import MeasureError  # noqa: E402


# ---------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------

def run_cli(*args):
    return run_module("kenrail.measure", *args)


def write_wrdata(path, scale_name, scale, columns):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    cols = [np.asarray(scale, dtype=float)]
    for name, vec in columns.items():
        vec = np.asarray(vec)
        if np.iscomplexobj(vec):
            names += [name, name]
            cols += [vec.real, vec.imag]
        else:
            names.append(name)
            cols.append(vec.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in np.column_stack(cols):
            handle.write(" " + " ".join(f"{x: .8e}" for x in row) + " \n")
    return path


def assert_error(proc):
    assert proc.returncode != 0, proc.stdout
    out_lines = proc.stdout.splitlines()
    err_lines = proc.stderr.splitlines()
    assert any(line.startswith("ERROR:") for line in out_lines), proc.stdout
    assert err_lines and err_lines[0].startswith("ERROR:"), proc.stderr
    return err_lines[0]


def poles(f, a0, *p):
    """T = a0 / prod(1 + j f / p_i)."""
    T = np.full(len(f), a0, dtype=complex)
    for pk in p:
        T /= 1 + 1j * f / pk
    return T


def bisect(fun, lo, hi, n=200):
    """Root of fun between lo and hi (sign change), in log frequency."""
    flo = fun(lo)
    for _ in range(n):
        mid = math.sqrt(lo * hi)
        fm = fun(mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return math.sqrt(lo * hi)


# ---------------------------------------------------------------------------------------------
# margins
# ---------------------------------------------------------------------------------------------

def test_three_equal_poles_by_hand():
    # T = 4 / (1 + s/p)^3: |T| = 1 where (1 + x^2)^(3/2) = 4, x = sqrt(4^(2/3) - 1) = 1.2328;
    # phase -180 where each pole gives -60 deg, x = sqrt(3), |T| = 4/8, gm = 20 log10 2.
    p = 1e5
    f = np.logspace(2, 8, 601)
    mg = ms.margins(f, poles(f, 4.0, p, p, p))
    x_u = math.sqrt(4 ** (2 / 3) - 1)
    assert mg.ugf_hz == pytest.approx(p * x_u, rel=2e-4)
    assert mg.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(x_u)), abs=0.02)
    assert mg.pm_deg == pytest.approx(27.14, abs=0.02)
    assert mg.gm_db == pytest.approx(20 * math.log10(2), abs=0.005)
    assert mg.gm_hz == pytest.approx(p * math.sqrt(3), rel=2e-4)
    assert not mg.gm_is_bound


def test_three_separate_poles():
    a0, p1, p2, p3 = 1000.0, 1e3, 1e6, 1e7
    f = np.logspace(0, 9, 901)
    mg = ms.margins(f, poles(f, a0, p1, p2, p3))

    def mag(fr):
        return abs(poles(np.array([fr]), a0, p1, p2, p3)[0]) - 1

    def ph(fr):
        return -sum(math.degrees(math.atan(fr / p)) for p in (p1, p2, p3))

    f_u = bisect(mag, 1e3, 1e8)
    f_180 = bisect(lambda fr: ph(fr) + 180, 1e3, 1e9)
    gm = -20 * math.log10(mag(f_180) + 1)
    assert mg.ugf_hz == pytest.approx(f_u, rel=5e-4)
    assert mg.pm_deg == pytest.approx(180 + ph(f_u), abs=0.02)
    assert mg.gm_db == pytest.approx(gm, abs=0.01)
    assert mg.gm_hz == pytest.approx(f_180, rel=5e-4)
    # the values themselves, so that a doubled or halved figure shows
    assert 4.0e5 < mg.ugf_hz < 8.0e5 and 40 < mg.pm_deg < 55 and 12 < mg.gm_db < 25


def test_positive_feedback_at_dc_gives_negative_margin():
    # T = -100 / (1 + s/p): phase starts at 180 deg, taken as -180; the crossing at
    # x = sqrt(100^2 - 1) has phase -180 - atan(x): margin -atan(x), near -89.4 deg.
    p = 1e3
    f = np.logspace(0, 7, 701)
    T = -poles(f, 100.0, p)
    ph = ms.unwrapped_phase_deg(T)
    assert ph[0] == pytest.approx(-180.0 - math.degrees(math.atan(f[0] / p)), abs=1e-9)
    mg = ms.margins(f, T)
    x = math.sqrt(100 ** 2 - 1)
    assert mg.pm_deg == pytest.approx(-math.degrees(math.atan(x)), abs=0.02)
    assert mg.pm_deg <= 0
    # the phase starts at or below -180: the gain margin is taken at the lowest frequency
    assert mg.gm_db == pytest.approx(-20 * math.log10(abs(T[0])), abs=1e-6)


def test_positive_feedback_just_above_minus_180():
    # T = -100 (1 + s/z) / (1 + s/p) with z < p: the phase starts just under +180, unwrapped to
    # just above -180 (a margin just above 0 at low frequency), then rises: margin about 0 or
    # positive only through the zero. Checks the start value lies in (-270, 90].
    f = np.logspace(0, 6, 601)
    T = -100 * (1 + 1j * f / 1e2) / (1 + 1j * f / 1e3)
    ph = ms.unwrapped_phase_deg(T)
    assert -270 < ph[0] <= 90
    assert ph[0] == pytest.approx(-180 + math.degrees(math.atan(1 / 1e2) - math.atan(1 / 1e3)),
                                  abs=1e-6)


def two_crossing_loop(pm_first, pm_second):
    """Synthetic loop: |T| falls through 1 at 10^2.625 Hz, rises through 1 at 10^4 Hz, falls
    again at 10^5 Hz; the phase is flat at pm - 180 around each falling crossing."""
    x = np.round(np.linspace(0, 7, 701), 10)
    m = np.interp(x, [0, 3.5, 4.5, 7], [1.5, -0.5, 0.5, -2.0])
    ph = np.interp(x, [0, 3.5, 4.5, 7], [pm_first - 180, pm_first - 180,
                                         pm_second - 180, pm_second - 180])
    return 10 ** x, 10 ** m * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("first,second", [(40.0, 70.0), (70.0, 40.0)])
def test_two_crossings_least_margin_picked(first, second):
    f, T = two_crossing_loop(first, second)
    mg = ms.margins(f, T)
    assert [round(fc, 6) for fc, _ in mg.crossings] == [round(10 ** 2.625, 6), 1e5]
    assert [pm for _, pm in mg.crossings] == pytest.approx([first, second], abs=1e-9)
    assert mg.pm_deg == pytest.approx(40.0, abs=1e-9)
    assert mg.ugf_hz == pytest.approx(1e5, rel=1e-9)
    # no phase crossing: a bound at the top frequency, where |T| = 10^-2
    assert mg.gm_is_bound and mg.gm_db == pytest.approx(40.0, abs=1e-9)
    assert mg.gm_hz == pytest.approx(1e7)


@pytest.mark.parametrize("first_db,second_db", [(12.0, 6.0), (6.0, 12.0)])
def test_gain_margin_at_first_phase_crossing(first_db, second_db):
    # The phase falls through -180 at 10^5 Hz, comes back above, and falls through again at
    # 10^6 Hz; |T| there is -first_db and -second_db: the first one is the gain margin.
    x = np.round(np.linspace(0, 7, 701), 10)
    m = np.interp(x, [0, 3, 4.8, 5.2, 5.8, 6.2, 7],
                  [2, 0, -first_db / 20, -first_db / 20, -second_db / 20, -second_db / 20, -2])
    ph = np.interp(x, [0, 3, 4.9, 5.1, 5.5, 5.9, 6.1, 7],
                   [-120, -120, -170, -190, -170, -170, -190, -200])
    mg = ms.margins(10 ** x, 10 ** m * np.exp(1j * np.radians(ph)))
    assert mg.gm_hz == pytest.approx(1e5, rel=1e-9)
    assert mg.gm_db == pytest.approx(first_db, abs=1e-9)
    assert mg.pm_deg == pytest.approx(60.0, abs=1e-9) and mg.ugf_hz == pytest.approx(1e3)


def test_no_phase_crossing_prints_bound(tmp_path):
    a0, p = 1000.0, 1e3
    f = np.logspace(0, 8, 801)
    T = poles(f, a0, p)
    write_wrdata(tmp_path / "loopgain.dat", "frequency", f, {"t": T})
    proc = run_cli("loopgain", tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    x_u = math.sqrt(a0 ** 2 - 1)
    assert fig["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(x_u)), abs=0.01)
    assert fig["ugf_hz"] == pytest.approx(p * x_u, rel=1e-4)
    assert fig["gm_db"] == pytest.approx(20 * math.log10(math.sqrt(1 + 1e10) / a0), abs=1e-4)
    assert "note: gm_db is a bound: the phase stays above -180 deg up to 1e+08 Hz" \
        in proc.stdout.splitlines()
    assert proc.stdout.splitlines()[:3] == [
        line for line in proc.stdout.splitlines() if " = " in line]


def test_gain_below_one_at_lowest_frequency_fails(tmp_path):
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="not above 1, at the lowest frequency"):
        ms.margins(f, poles(f, 0.5, 1e3))
    write_wrdata(tmp_path / "loopgain.dat", "frequency", f, {"t": poles(f, 0.5, 1e3)})
    line = assert_error(run_cli("loopgain", tmp_path))
    assert "lowest frequency" in line
    assert figures(run_cli("loopgain", tmp_path).stdout) == {}


def test_no_unity_crossing_fails():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls through 1"):
        ms.margins(f, poles(f, 1e9, 1e3))


def test_coarse_sweep_fails():
    f = np.array([1.0, 10.0, 100.0])
    T = np.array([100, 10 * np.exp(-1j * np.radians(170)), 0.1 * np.exp(1j * np.radians(10))])
    with pytest.raises(MeasureError, match="too coarse"):
        ms.margins(f, T)


# ---------------------------------------------------------------------------------------------
# loop gain from the two injection runs
# ---------------------------------------------------------------------------------------------

def port_runs(y):
    """Runs 1 and 2 of the project's injection on a two-port with admittances y."""
    y11, y12, y21, y22 = (np.asarray(v, dtype=complex) for v in y)
    runs = []
    for a, b in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v_D, v_G, i(Vi): v_G - v_D = a, i_D = b + i(Vi), i_G = -i(Vi)
        n = len(y11)
        vd = np.empty(n, complex)
        vg = np.empty(n, complex)
        iv = np.empty(n, complex)
        for k in range(n):
            M = np.array([[-1, 1, 0], [y11[k], y12[k], -1], [y21[k], y22[k], 1]], complex)
            vd[k], vg[k], iv[k] = np.linalg.solve(M, np.array([a, b, 0], complex))
        runs.append({"vfbd": vd, "vfbg": vg, "ivi": iv})
    return runs


def test_loop_gain_unilateral_closed_form():
    # The divider side is a source -A v_G behind Z_D, the gate side Z_G to ground:
    # T = A Z_G / (Z_G + Z_D). Z_D = 75 kohm, Z_G = 200 kohm || 1 pF, A with two poles.
    f = np.logspace(0, 9, 91)
    s = 2j * np.pi * f
    zd = 75e3 * np.ones_like(s)
    zg = 200e3 / (1 + s * 200e3 * 1e-12)
    A = 3000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    y = (1 / zd, A / zd, np.zeros_like(s), 1 / zg)
    run1, run2 = port_runs(y)
    T = ms.loop_gain(run1, run2)
    expect = A * zg / (zg + zd)
    np.testing.assert_allclose(T, expect, rtol=1e-9, atol=1e-14)
    assert T[0].real > 1000 and abs(T[0].imag) < 0.01 * T[0].real  # large, positive, real
    # a plain voltage or current injection alone is wrong here
    tv = -run1["vfbd"] / run1["vfbg"]
    ti = -(1 + run2["ivi"]) / run2["ivi"]
    assert abs(tv[0] / expect[0] - 1) > 0.3 and abs(ti[0] / expect[0] - 1) > 0.3
    # and Middlebrook's combination of the two agrees for a one-way loop
    np.testing.assert_allclose((tv * ti - 1) / (tv + ti + 2), expect, rtol=1e-9, atol=1e-14)


def test_loop_gain_bidirectional_closed_form():
    rng = np.random.default_rng(7)
    y = [rng.normal(size=8) + 1j * rng.normal(size=8) for _ in range(4)]
    run1, run2 = port_runs(y)
    T = ms.loop_gain(run1, run2)
    y11, y12, y21, y22 = y
    np.testing.assert_allclose(T, (y12 + y21) / (y11 + y22), rtol=1e-9)


def test_loop_gain_checks_injection_convention():
    f = np.logspace(0, 3, 4)
    y = (np.full(4, 1e-5), np.full(4, 1e-2), np.zeros(4), np.full(4, 5e-6 + 0j))
    run1, run2 = port_runs(y)
    reversed1 = {k: -v for k, v in run1.items()}  # Vi written with FBD as its positive node
    with pytest.raises(MeasureError, match="run 1"):
        ms.loop_gain(reversed1, run2)
    leaky2 = dict(run2, vfbg=run2["vfbg"] + 0.5)   # Vi left at AC 0.5 in run 2
    with pytest.raises(MeasureError, match="run 2"):
        ms.loop_gain(run1, leaky2)
    assert len(f) == 4


def deck_params():
    text = (CASES / "tian_loop.sp").read_text()
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, val in re.findall(r"(\w+)=(\S+)", line):
                params[key] = val
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

    def num(text):
        m = re.fullmatch(r"([0-9.eE+-]+?)(meg|k|m|u|n|p)?", text.lower())
        return float(m.group(1)) * scale.get(m.group(2), 1.0)

    return {k: num(v) for k, v in params.items()}


def deck_closed_form(f, p):
    """Closed forms of the deck: Bode's return ratio of G1 (gr = 0) and the two-port's
    (y12 + y21) / (y11 + y22)."""
    s = 2j * np.pi * f

    def par(*z):
        return 1 / sum(1 / zi for zi in z)

    zcl = 1 / (s * p["cl"])
    zg = par(p["rg"], 1 / (s * p["cg"]))
    zn = par(p["rn"], 1 / (s * p["cn"]))
    a = p["gm1"] * zn * p["a2"]               # v(M) = -a v(FBG)
    # Bode: break closed, node X loaded by rb || zg
    zx = par(p["rb"], zg)
    zout = par(zcl, p["rt"] + zx)
    t_bode = a * zout / (p["ro"] + zout) * zx / (p["rt"] + zx)
    # two-port of the rest of the circuit at (FBD, FBG)
    y11 = 1 / p["rb"] + 1 / (p["rt"] + par(p["ro"], zcl))
    zp = par(zcl, p["rt"])
    y12 = a * zp / ((p["ro"] + zp) * p["rt"])
    y21 = p["gr"] * np.ones_like(s)
    y22 = 1 / zg
    return t_bode, (y12 + y21) / (y11 + y22), (y11, y12, y21, y22)


def run_deck(tmp_path, gr=None):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH: the loop-gain deck cannot run"
    deck = CASES / "tian_loop.sp"
    if gr is not None:
        text = deck.read_text()
        assert ".param gr=0\n" in text
        deck = tmp_path / "tian_loop_gr.sp"
        deck.write_text(text.replace(".param gr=0\n", f".param gr={gr}\n"))
    proc = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert not re.search(r"^\s*error", proc.stdout + proc.stderr, re.I | re.M)
    f1, run1 = ms._read_loop_run(str(tmp_path / "loop1.dat"))
    f2, run2 = ms._read_loop_run(str(tmp_path / "loop2.dat"))
    np.testing.assert_array_equal(f1, f2)
    return f1, run1, run2


def test_loop_gain_from_ngspice_deck(tmp_path):
    f, run1, run2 = run_deck(tmp_path)
    p = deck_params()
    assert p["gr"] == 0
    t_bode, t_port, _ = deck_closed_form(f, p)
    np.testing.assert_allclose(t_port, t_bode, rtol=1e-10)
    T = ms.loop_gain(run1, run2)
    # wrdata keeps 9 digits and D is a difference of order-1 terms: about 1e-9 absolute in T,
    # which shows only far above the crossover, where |T| is 1e-5
    np.testing.assert_allclose(T, t_bode, rtol=2e-5, atol=2e-8)
    # by hand at DC: gm1 rn a2 times the divider loaded by rg, behind ro
    zx = 150e3 * 200e3 / 350e3
    assert T[0].real == pytest.approx(85e-6 * 10e6 * 10 * (150e3 + zx) / (100 + 150e3 + zx)
                                      * zx / (150e3 + zx), rel=1e-4)
    # both sides of the break load it: single injections miss by far
    tv = -run1["vfbd"] / run1["vfbg"]
    ti = -(1 + run2["ivi"]) / run2["ivi"]
    assert abs(tv[0] / t_bode[0] - 1) > 0.3 and abs(ti[0] / t_bode[0] - 1) > 0.3
    ref = ms.margins(f, t_bode)
    mg = ms.margins(f, T)
    assert mg.pm_deg == pytest.approx(ref.pm_deg, abs=0.01)
    assert mg.ugf_hz == pytest.approx(ref.ugf_hz, rel=1e-4)
    assert mg.gm_db == pytest.approx(ref.gm_db, abs=0.01)
    assert not mg.gm_is_bound
    # the deck's loop: about 58 deg at 1.46 MHz, 21 dB of gain margin
    assert 50 < mg.pm_deg < 65 and 1.2e6 < mg.ugf_hz < 1.8e6 and 15 < mg.gm_db < 27

    proc = run_cli("loop", tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert set(fig) == {"pm_deg", "gm_db", "ugf_hz"}
    assert fig["pm_deg"] == pytest.approx(ref.pm_deg, abs=0.01)
    assert fig["ugf_hz"] == pytest.approx(ref.ugf_hz, rel=1e-4)
    assert fig["gm_db"] == pytest.approx(ref.gm_db, abs=0.01)


def test_loop_gain_from_ngspice_deck_bidirectional(tmp_path):
    f, run1, run2 = run_deck(tmp_path, gr="20u")
    p = dict(deck_params(), gr=20e-6)
    _, t_port, (y11, y12, y21, y22) = deck_closed_form(f, p)
    T = ms.loop_gain(run1, run2)
    np.testing.assert_allclose(T, t_port, rtol=2e-5, atol=2e-8)
    # Middlebrook's one-way formula reads the reverse transmission differently
    t_mb = (y12 - y21) / (y11 + y22 + 2 * y21)
    assert np.max(np.abs(t_mb / t_port - 1)) > 0.1


def test_loop_cli_rejects_reversed_injection(tmp_path):
    f = np.logspace(0, 3, 4)
    y = (np.full(4, 1e-5), np.full(4, 1e-2), np.zeros(4), np.full(4, 5e-6 + 0j))
    run1, run2 = port_runs(y)
    write_wrdata(tmp_path / "loop1.dat", "frequency", f, {k: -v for k, v in run1.items()})
    write_wrdata(tmp_path / "loop2.dat", "frequency", f, run2)
    line = assert_error(run_cli("loop", tmp_path))
    assert "positive node FBG" in line


# ---------------------------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------------------------

def exponential(t0=0.5e-6, tau=0.1e-6, v0=0.0, v1=1.2, t_end=4e-6, dt=1e-9):
    t = np.round(np.arange(0, t_end + dt / 2, dt), 15)
    v = np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))
    return t, v


@pytest.mark.parametrize("v0,v1", [(0.0, 1.2), (1.5, 0.3)])
def test_settle_exponential(v0, v1):
    tau, band = 0.1e-6, 0.012
    t, v = exponential(v0=v0, v1=v1, tau=tau)
    res = ms.settling_time(t, v, 0.5e-6, 4e-6, band=band)
    assert res.settled
    assert res.final == pytest.approx(v1, abs=1e-9)
    assert res.time_s == pytest.approx(tau * math.log(abs(v0 - v1) / band), abs=1e-10)


def test_settle_cli_exponential_and_band_pct(tmp_path):
    tau = 0.1e-6
    t, v = exponential(tau=tau)
    path = write_wrdata(tmp_path / "wake.dat", "time", t, {"v(vout)": v, "v(ng)": 1.8 - v})
    proc = run_cli("settle", path, "--from", 0.5e-6, "--to", 4e-6, "--band", 0.012,
                   "--name", "t_settle_us")
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["t_settle_us"] == pytest.approx(0.1 * math.log(100), abs=1e-4)
    # 2 % of |final| = 24 mV: tau ln(1.2 / 0.024) = tau ln 50, not the --band figure
    proc = run_cli("settle", path, "--from", 0.5e-6, "--to", 4e-6, "--band", 0.012,
                   "--band-pct", 2, "--name", "t_settle_us", "--vec", "v(vout)")
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["t_settle_us"] == pytest.approx(0.1 * math.log(50), abs=1e-4)
    # --vec picks the column: v(ng) falls from 1.8 to 0.6, a step of 1.2 V too
    proc = run_cli("settle", path, "--from", 0.5e-6, "--to", 4e-6, "--band-pct", 1,
                   "--name", "t_ng", "--vec", "v(ng)")
    assert figures(proc.stdout)["t_ng"] == pytest.approx(0.1 * math.log(1.2 / 0.006), abs=1e-4)


def test_settle_ringing_last_exit_decides(tmp_path):
    # In the band (final 1.2 V +/- 12 mV) first at 0.99 us, out again from 1.12 us to 1.88 us,
    # then inside: the settling time is 1.88 us.
    t = np.array([0, 1, 1.5, 2, 4]) * 1e-6
    v = np.array([0, 1.2, 1.25, 1.2, 1.2])
    res = ms.settling_time(t, v, 0.0, 4e-6, band=0.012)
    assert res.time_s == pytest.approx(1.88e-6, abs=1e-12)
    path = write_wrdata(tmp_path / "ring.dat", "time", t, {"v(vout)": v})
    proc = run_cli("settle", path, "--from", 0, "--to", 4e-6, "--band", 0.012, "--name", "ts")
    assert figures(proc.stdout)["ts"] == pytest.approx(1.88, abs=1e-9)


def test_settle_damped_ringing():
    tau, fr, band, amp = 0.3e-6, 5e6, 0.012, 0.3
    t = np.round(np.arange(0, 4e-6 + 1e-13, 0.5e-9), 15)
    v = 1.2 + amp * np.exp(-t / tau) * np.cos(2 * np.pi * fr * t)
    res = ms.settling_time(t, v, 0.0, 4e-6, band=band)
    tf = np.linspace(0, 4e-6, 4_000_001)
    err = np.abs(amp * np.exp(-tf / tau) * np.cos(2 * np.pi * fr * tf))
    last_out = tf[np.nonzero(err > band)[0][-1]]
    first_in = tf[np.nonzero(err <= band)[0][0]]
    assert last_out > first_in + 0.5e-6          # a first-entry rule would be far off
    assert res.time_s == pytest.approx(last_out, abs=2e-10)
    # below the envelope's own bound tau ln(amp/band)
    assert res.time_s <= tau * math.log(amp / band)


def test_settle_in_band_from_start_is_zero(tmp_path):
    t = np.linspace(0, 3e-6, 301)
    v = np.where(t < 1e-6, 0.0, 1.2 + 0.005 * np.sin(2 * np.pi * 1e6 * t))  # out before t0
    path = write_wrdata(tmp_path / "flat.dat", "time", t, {"v(vout)": v})
    proc = run_cli("settle", path, "--from", 1e-6, "--to", 3e-6, "--band", 0.012, "--name", "ts")
    assert proc.returncode == 0
    assert figures(proc.stdout)["ts"] == 0.0


def test_settle_never_settles(tmp_path):
    t = np.linspace(0, 4e-6, 4001)
    v = 1.2 + 0.05 * np.sin(2 * np.pi * 2e6 * t)
    res = ms.settling_time(t, v, 0.5e-6, 3.5e-6, band=0.012)
    assert not res.settled and res.time_s == pytest.approx(3e-6)
    path = write_wrdata(tmp_path / "osc.dat", "time", t, {"v(vout)": v})
    proc = run_cli("settle", path, "--from", 0.5e-6, "--to", 3.5e-6, "--band", 0.012,
                   "--name", "t_settle_us")
    assert proc.returncode == 0
    assert figures(proc.stdout) == {"t_settle_us": pytest.approx(3.0, abs=1e-9)}
    assert "note: t_settle_us: not settled within the window" in proc.stdout.splitlines()


def test_settle_window_outside_data_fails(tmp_path):
    t, v = exponential()
    path = write_wrdata(tmp_path / "w.dat", "time", t, {"v(vout)": v})
    assert_error(run_cli("settle", path, "--from", 0.5e-6, "--to", 5e-6, "--band", 0.012,
                         "--name", "ts"))


# ---------------------------------------------------------------------------------------------
# load steps and ringing
# ---------------------------------------------------------------------------------------------

def load_step(dip_mv, peak_mv, dip_first, ripple_mv=0.0):
    """1.0 V up to 1.5 us, 1.2 V from 1.6 us (reference window 1.8-2.0 us), edge at 2 us, a dip
    and a peak at 3 us and 5 us in either order, back to 1.2 V at 6 us, then a sine ripple of
    ripple_mv peak to peak up to 8 us."""
    first, second = (-dip_mv, peak_mv) if dip_first else (peak_mv, -dip_mv)
    knots_t = np.array([0, 1.5, 1.6, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0]) * 1e-6
    knots_v = 1.2 + np.array([-200, -200, 0, 0, first, 0, second, 0, 0]) * 1e-3
    t = np.round(np.arange(0, 8e-6 + 1e-13, 1e-9), 15)
    v = np.interp(t, knots_t, knots_v)
    tail = t >= 6e-6
    v[tail] += 0.5e-3 * ripple_mv * np.sin(2 * np.pi * 5e6 * (t[tail] - 6e-6))
    return t, v


@pytest.mark.parametrize("dip,peak,dip_first", [(50, 30, True), (20, 70, False),
                                                 (30, 50, False), (70, 20, True)])
def test_step_deviation_both_orders(tmp_path, dip, peak, dip_first):
    t, v = load_step(dip, peak, dip_first)
    assert ms.deviation(t, v, 2e-6, 8e-6, "down") * 1e3 == pytest.approx(dip, abs=1e-9)
    assert ms.deviation(t, v, 2e-6, 8e-6, "up") * 1e3 == pytest.approx(peak, abs=1e-9)
    path = write_wrdata(tmp_path / "step.dat", "time", t, {"v(vout)": v})
    down = run_cli("step", path, "--edge", 2e-6, "--to", 8e-6, "--dir", "down",
                   "--name", "undershoot_mv")
    up = run_cli("step", path, "--edge", 2e-6, "--to", 8e-6, "--dir", "up",
                 "--name", "overshoot_mv")
    assert down.returncode == 0 and up.returncode == 0
    assert figures(down.stdout) == {"undershoot_mv": pytest.approx(dip, abs=1e-5)}
    assert figures(up.stdout) == {"overshoot_mv": pytest.approx(peak, abs=1e-5)}


def test_step_reference_uses_pre_window():
    t, v = load_step(50, 30, True)
    # mean over [1.0, 2.0] us: 0.5 us at 1.0 V, the 0.1 us ramp (mean 1.1 V), 0.4 us at 1.2 V
    ref_long = (0.5 * 1.0 + 0.1 * 1.1 + 0.4 * 1.2) / 1.0
    assert ms.deviation(t, v, 2e-6, 8e-6, "down", pre=1e-6) == \
        pytest.approx(ref_long - 1.15, abs=1e-9)


def test_step_ringing_check(tmp_path):
    t, v = load_step(50, 30, True, ripple_mv=1.0)
    path = write_wrdata(tmp_path / "quiet.dat", "time", t, {"v(vout)": v})
    proc = run_cli("step", path, "--edge", 2e-6, "--to", 8e-6, "--dir", "down",
                   "--name", "undershoot_mv", "--ring-window", 1e-6, "--ring-max-mv", 5)
    assert proc.returncode == 0, proc.stdout
    fig = figures(proc.stdout)
    assert fig["undershoot_mv"] == pytest.approx(50, abs=1e-5)
    assert fig["undershoot_mv_ring_mv"] == pytest.approx(1.0, abs=1e-4)

    t, v = load_step(50, 30, True, ripple_mv=20.0)
    path = write_wrdata(tmp_path / "rings.dat", "time", t, {"v(vout)": v})
    proc = run_cli("step", path, "--edge", 2e-6, "--to", 8e-6, "--dir", "down",
                   "--name", "undershoot_mv", "--ring-window", 1e-6, "--ring-max-mv", 5)
    line = assert_error(proc)
    assert line == ("ERROR: undershoot_mv: VOUT still rings 20 mV peak to peak at the end of "
                    "the window (limit 5 mV)")
    assert figures(proc.stdout)["undershoot_mv_ring_mv"] == pytest.approx(20, abs=1e-3)


def test_ring_command(tmp_path):
    t, v = load_step(50, 30, True, ripple_mv=3.0)
    path = write_wrdata(tmp_path / "r.dat", "time", t, {"v(vout)": v})
    proc = run_cli("ring", path, "--from", 6.5e-6, "--to", 8e-6, "--max-mv", 5, "--name", "ring_mv")
    assert proc.returncode == 0
    assert figures(proc.stdout) == {"ring_mv": pytest.approx(3.0, abs=1e-4)}
    assert ms.peak_to_peak(t, v, 6.5e-6, 8e-6) == pytest.approx(3e-3, abs=1e-7)
    proc = run_cli("ring", path, "--from", 6.5e-6, "--to", 8e-6, "--max-mv", 2, "--name", "ring_mv")
    line = assert_error(proc)
    assert line == ("ERROR: ring_mv: VOUT still rings 3 mV peak to peak at the end of the window "
                    "(limit 2 mV)")
    # the window holding the dip and the peak: 80 mV
    proc = run_cli("ring", path, "--from", 2e-6, "--to", 8e-6, "--max-mv", 100, "--name", "pp")
    assert figures(proc.stdout)["pp"] == pytest.approx(80.0, abs=1e-4)


# ---------------------------------------------------------------------------------------------
# ringing after an edge, and the wake's overshoot
# ---------------------------------------------------------------------------------------------

RING_MAX = 0.5


def second_order(zeta, f_ring=20e6, v1=1.2, t0=1e-6, t_end=4e-6, dt=0.5e-9):
    """Step response of a second-order loop from 0 to v1 at t0, ringing at f_ring."""
    wd = 2 * np.pi * f_ring
    sigma = zeta * wd / math.sqrt(1 - zeta ** 2)
    t = np.round(np.arange(0, t_end + dt / 2, dt), 15)
    x = np.clip(t - t0, 0, None)
    shape = np.cos(wd * x) + sigma / wd * np.sin(wd * x)
    return t, np.where(t < t0, 0.0, v1 * (1 - np.exp(-sigma * x) * shape))


def test_ringing_second_order_closed_form(tmp_path):
    # Extrema at k pi / omega_d, e_k = -v1 (-r)^k with r = exp(-pi zeta / sqrt(1 - zeta^2)), so
    # the swings decay by r too. The start at -v1 is where v begins, not a turning point; above
    # the 2 mV floor k = 1 to 6 remain (v1 r^6 = 3.2 mV, v1 r^7 = 1.2 mV).
    zeta = 0.3
    r = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    t, v = second_order(zeta)
    res = ms.ringing(t, v, 1e-6, 4e-6)
    assert res.ratio == pytest.approx(r, rel=1e-6)
    assert res.count == 6
    np.testing.assert_allclose(res.extrema, -1.2 * (-r) ** np.arange(1, 7), rtol=1e-6)
    np.testing.assert_allclose(res.times, 1e-6 + np.arange(1, 7) * 25e-9, atol=1e-12)
    assert ms.overshoot(t, v, 1e-6, 4e-6) == pytest.approx(1.2 * r, rel=1e-9)

    path = write_wrdata(tmp_path / "wake.dat", "time", t, {"v(vout)": v})
    proc = run_cli("ringing", path, "--from", 1e-6, "--to", 4e-6, "--name", "ring")
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout) == {"ring_ratio": pytest.approx(r, rel=1e-5), "ring_count": 6}
    assert proc.stdout.splitlines()[2].startswith("note: ring: largest ratio from a swing of ")
    proc = run_cli("overshoot", path, "--from", 1e-6, "--to", 4e-6, "--name", "overshoot_mv")
    assert figures(proc.stdout) == {"overshoot_mv": pytest.approx(1200 * r, rel=1e-5)}
    # a coarser floor drops the small extrema, not the ratio
    proc = run_cli("ringing", path, "--from", 1e-6, "--to", 4e-6, "--name", "ring",
                   "--floor", 0.05)
    assert figures(proc.stdout) == {"ring_ratio": pytest.approx(r, rel=1e-5), "ring_count": 3}


@pytest.mark.parametrize("zeta", [0.1, 0.2, 0.5])
def test_ringing_ratio_follows_damping(zeta):
    r = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    t, v = second_order(zeta, t_end=8e-6)
    res = ms.ringing(t, v, 1e-6, 8e-6)
    assert res.ratio == pytest.approx(r, rel=1e-4)
    assert (res.ratio < RING_MAX) == (zeta > 0.22)


def test_ringing_on_a_slow_tail_is_not_growth():
    # A 20 MHz ring decaying by 0.45 a half cycle on a -5 mV tail: its extrema about final,
    # -23.4, +3.6 and -8.4 mV, would read as a growth of 2.3; the swings keep 0.45.
    t = np.round(np.arange(0, 8e-6 + 1e-13, 0.5e-9), 15)
    x = np.clip(t - 1e-6, 0, None)
    ring = 0.04 * np.exp(2 * 20e6 * math.log(0.45) * x) * np.cos(2 * np.pi * 20e6 * x)
    v = 1.2 + np.where(t < 1e-6, 0.0, -0.005 * np.exp(-x / 2e-6) + ring)
    res = ms.ringing(t, v, 1e-6, 8e-6)
    assert res.count == 3
    extrema = np.abs(res.extrema)
    assert extrema[2] / extrema[1] > 2
    assert res.ratio == pytest.approx(0.45, abs=0.01)


def burst(growth, t_end=6e-6):
    """VOUT back at 1.2 V by 1.3 us, then a 25 MHz burst from 5 mV whose extrema grow by
    `growth` each half period, cut off at 2 us (where its amplitude turns into a fast decay)."""
    t = np.round(np.arange(0, t_end + 1e-13, 0.5e-9), 15)
    f = 25e6
    a = 2 * f * math.log(growth)                  # a half period of 20 ns multiplies by growth
    x = t - 1.3e-6
    env = np.where(x < 0.7e-6, 5e-3 * np.exp(a * x), 5e-3 * np.exp(a * 0.7e-6 - 2e7 * (x - 0.7e-6)))
    ring = np.where(x > 0, env * np.sin(2 * np.pi * f * x), 0.0)
    ramp = np.interp(t, [0, 1e-6, 1.3e-6], [0.0, 0.0, 1.2])
    return t, ramp + ring


def test_ringing_growing_burst_fails_its_limit(tmp_path):
    t, v = burst(1.1)
    # the burst ends in time: the settling row alone would pass it
    assert ms.settling_time(t, v, 1e-6, 6e-6, band=0.012).time_s < 1.5e-6
    path = write_wrdata(tmp_path / "burst.dat", "time", t, {"v(vout)": v})
    proc = run_cli("ringing", path, "--from", 1e-6, "--to", 6e-6, "--name", "ring")
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert fig["ring_ratio"] == pytest.approx(1.1, abs=0.01)
    assert fig["ring_ratio"] > RING_MAX
    assert fig["ring_count"] > 40


def test_ringing_clean_exponential_is_zero(tmp_path):
    for v0 in (0.0, 1.5):
        t, v = exponential(v0=v0)
        res = ms.ringing(t, v, 0.5e-6, 4e-6)
        assert (res.ratio, res.count) == (0.0, 0)
        assert ms.overshoot(t, v, 0.5e-6, 4e-6) == pytest.approx(0.3 if v0 else 0.0, abs=1e-12)
    # an offset left before a load edge, then a monotone dip and recovery: one turning point
    t = np.round(np.arange(0, 6e-6 + 1e-13, 1e-9), 15)
    v = 1.2 + np.interp(t, [0, 2e-6, 3e-6, 5e-6], [5e-3, 5e-3, -70e-3, 0.0])
    v[t < 2e-6] += 1e-5 * np.sin(2 * np.pi * 50e6 * t[t < 2e-6])   # numerical noise
    path = write_wrdata(tmp_path / "dip.dat", "time", t, {"v(vout)": v})
    proc = run_cli("ringing", path, "--from", 0, "--to", 6e-6, "--name", "ring")
    assert figures(proc.stdout) == {"ring_ratio": 0.0, "ring_count": 1}


def test_ringing_noise_below_floor_is_no_ringing():
    t = np.round(np.arange(0, 4e-6 + 1e-13, 1e-9), 15)
    v = 1.2 + 1.5e-3 * np.sin(2 * np.pi * 23e6 * t) + 0.4e-3 * np.cos(2 * np.pi * 170e6 * t)
    res = ms.ringing(t, v, 0.0, 4e-6)
    assert (res.ratio, res.count) == (0.0, 0)


def test_ringing_lasting_oscillation_is_about_one():
    t = np.round(np.arange(0, 4e-6 + 1e-13, 0.5e-9), 15)
    v = 1.2 + 0.02 * np.sin(2 * np.pi * 20e6 * t)
    res = ms.ringing(t, v, 0.5e-6, 4e-6)
    assert res.ratio == pytest.approx(1.0, abs=1e-3)
    assert res.count == 140                         # 70 periods, two extrema each
    # a hold of 4.5 periods moves final off the centre, not the swings
    res = ms.ringing(t, v, 0.5e-6, 4e-6, hold=0.225e-6)
    assert abs(res.final - 1.2) > 1e-3
    assert res.ratio == pytest.approx(1.0, abs=1e-3)


def zigzag(extrema):
    """From 0.3 V off final, on the side opposite the first extremum, through the extrema, 50 ns
    apart, to 1.2 V."""
    knots_v = 1.2 + np.array([-math.copysign(0.3, extrema[0]), *extrema, 0.0, 0.0])
    knots_t = np.arange(len(knots_v)) * 50e-9
    knots_t[-1] = 2e-6
    t = np.round(np.arange(0, 2e-6 + 1e-13, 1e-9), 15)
    return t, np.interp(t, knots_t, knots_v)


@pytest.mark.parametrize("extrema", [(0.1, -0.05, 0.01, -0.008), (0.1, -0.02, 0.016, -0.008),
                                     (-0.05, 0.04, -0.012, 0.006), (-0.05, 0.01, -0.02, 0.004)])
def test_ringing_worst_pair_in_either_order(extrema):
    t, v = zigzag(extrema)
    swings = np.abs(np.diff(extrema))
    ratios = list(swings[1:] / swings[:-1])
    assert ratios[0] != pytest.approx(ratios[1])
    res = ms.ringing(t, v, 0.0, 2e-6)
    assert res.count == 4
    assert res.ratio == pytest.approx(max(ratios), rel=1e-9)
    assert res.worst == ratios.index(max(ratios))
    start = -math.copysign(0.3, extrema[0])
    assert ms.overshoot(t, v, 0.0, 2e-6) == pytest.approx(max(start, *extrema), abs=1e-12)


def test_ringing_bad_options(tmp_path):
    t, v = second_order(0.3)
    path = write_wrdata(tmp_path / "w.dat", "time", t, {"v(vout)": v})
    for extra in (["--floor", 0], ["--floor", -1e-3], ["--hold", 4e-6]):
        assert_error(run_cli("ringing", path, "--from", 1e-6, "--to", 4e-6, "--name", "r", *extra))
    assert_error(run_cli("ringing", path, "--from", 1e-6, "--to", 5e-6, "--name", "r"))
    assert_error(run_cli("overshoot", path, "--from", 3e-6, "--to", 1e-6, "--name", "o"))
    assert_error(run_cli("ringing", path, "--from", 1e-6, "--to", 4e-6, "--name", "r",
                         "--floor", "2mV"))


# ---------------------------------------------------------------------------------------------
# broken inputs
# ---------------------------------------------------------------------------------------------

SETTLE = ["--from", "0", "--to", "2e-6", "--band", "0.012", "--name", "ts", "--hold", "1e-6"]


@pytest.mark.parametrize("case,message", [
    ("no_such_file.dat", "no such file"),
    ("tran_empty.dat", "empty file"),
    ("tran_header_only.dat", "no data rows"),
    ("tran_garbled.dat", "is not a number"),
    ("tran_short_row.dat", "fields"),
    ("tran_nan.dat", "non-finite"),
    ("tran_no_header.dat", "no header"),
    ("tran_no_singlescale.dat", "wr_singlescale"),
])
def test_settle_broken_file(case, message):
    line = assert_error(run_cli("settle", CASES / case, *SETTLE))
    assert message in line
    assert line.count("\n") == 0


@pytest.mark.parametrize("command", ["ringing", "overshoot"])
@pytest.mark.parametrize("case,message", [
    ("no_such_file.dat", "no such file"),
    ("tran_garbled.dat", "is not a number"),
    ("tran_short_row.dat", "fields"),
    ("tran_nan.dat", "non-finite"),
    ("tran_header_only.dat", "no data rows"),
])
def test_ringing_broken_file(command, case, message):
    proc = run_cli(command, CASES / case, "--from", 0, "--to", 2e-6, "--name", "ring",
                   "--hold", 1e-6)
    line = assert_error(proc)
    assert message in line
    assert figures(proc.stdout) == {}


def test_settle_missing_column():
    proc = run_cli("settle", CASES / "tran_no_singlescale.dat", *SETTLE, "--vec", "v(nope)")
    assert_error(proc)
    proc = run_cli("step", CASES / "tran_garbled.dat", "--edge", 1e-6, "--to", 2e-6,
                   "--dir", "up", "--name", "x", "--vec", "v(vout)")
    assert_error(proc)


def test_transient_column_is_missing(tmp_path):
    t = np.linspace(0, 2e-6, 11)
    path = write_wrdata(tmp_path / "a.dat", "time", t, {"v(vout)": np.ones(11)})
    line = assert_error(run_cli("settle", path, *SETTLE, "--vec", "v(ng)"))
    assert "no column 'v(ng)'" in line


@pytest.mark.parametrize("args,message", [
    (["loop", CASES / "no_such_dir"], "no such file"),
    (["loop", CASES / "loop_missing_ivi"], "no column 'ivi'"),
    (["loopgain", CASES / "loopgain_nan"], "non-finite"),
    (["loopgain", CASES / "loopgain_real"], "real"),
    (["loopgain", CASES / "loop_missing_ivi"], "no such file"),
])
def test_loop_broken_input(args, message):
    proc = run_cli(*args)
    line = assert_error(proc)
    assert message in line
    assert figures(proc.stdout) == {}


def test_usage_error_is_an_error_line():
    assert_error(run_cli("settle", CASES / "tran_nan.dat", "--from", "0"))
    assert_error(run_cli("step", CASES / "tran_nan.dat", "--edge", "1u", "--to", "2e-6",
                         "--dir", "down", "--name", "x"))
    assert_error(run_cli("bogus"))


def test_read_wrdata_complex_columns(tmp_path):
    f = np.array([1.0, 10.0])
    path = write_wrdata(tmp_path / "x.dat", "frequency", f,
                        {"t": np.array([1 + 2j, 3 - 4j]), "mag": np.array([5.0, 6.0])})
    data = ms.read_wrdata(str(path))
    assert list(data) == ["frequency", "t", "mag"]
    np.testing.assert_array_equal(data["t"], [1 + 2j, 3 - 4j])
    np.testing.assert_array_equal(data["mag"], [5.0, 6.0])
