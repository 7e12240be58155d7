"""Tests of kenrail.modelfit"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kenrail import modelfit as mf  # noqa: E402
from kenrail.modelfit import FitError  # noqa: E402

KNOWN = {"kp": 0.09, "vtp": 0.98, "np": 1.9, "lambda": 0.12}


def full_params(value=1.0):
    return {name: value for name in mf.PARAMS}


def sweep(params, temp_c=27.0):
    vsg, vsd = np.meshgrid(np.arange(0.0, 1.31, 0.01), [0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8])
    vsg, vsd = vsg.ravel(), vsd.ravel()
    ut = mf.thermal_voltage(temp_c)
    current = mf.pass_current(vsg, vsd, params["kp"], params["vtp"], params["np"],
                              params["lambda"], ut)
    return vsg, vsd, current, ut


def write_sweeps(folder, vsg, vsd, current, temp_c):
    for k, level in enumerate(np.unique(vsd)):
        pick = vsd == level
        with open(folder / f"pass_{k}.dat", "w") as handle:
            handle.write(" v-sweep         id              vsdv            tempc          \n")
            for row in zip(vsg[pick], current[pick], vsd[pick]):
                handle.write(" " + " ".join(f"{x: .8e}" for x in (*row, temp_c)) + " \n")


# ---------------------------------------------------------------------------------------------
# pass-device fit
# ---------------------------------------------------------------------------------------------

def test_thermal_voltage():
    assert mf.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_pass_current_limits():
    ut = mf.thermal_voltage(27.0)
    # strong inversion: kp (vsg - vtp)^2 (1 + lambda vsd), times the tanh of VSD over vdsat
    strong = mf.pass_current(0.9, 1.5, 0.1, 0.5, 1.5, 0.1, ut)
    assert strong == pytest.approx(0.1 * 0.4 ** 2 * 1.15 * math.tanh(1.5 / 0.45), rel=5e-3)
    # weak inversion: a decade per 2.3 np Ut of gate drive
    low, high = mf.pass_current([0.1, 0.1 + math.log(10) * 1.5 * ut], 1.5, 0.1, 0.9, 1.5, 0.0, ut)
    assert high / low == pytest.approx(10.0, rel=0.01)
    # no drain voltage, no current
    assert mf.pass_current(1.0, 0.0, 0.1, 0.5, 1.5, 0.1, ut) == 0.0


@pytest.mark.parametrize("temp_c", [-20.0, 27.0, 85.0])
def test_pass_fit_known_answer(temp_c):
    vsg, vsd, current, ut = sweep(KNOWN, temp_c)
    use = vsg >= 0.2
    fit = mf.fit_pass(vsg[use], vsd[use], current[use], ut)
    assert fit["kp"] == pytest.approx(KNOWN["kp"], rel=1e-3)
    assert fit["vtp"] == pytest.approx(KNOWN["vtp"], abs=1e-3)
    assert fit["np"] == pytest.approx(KNOWN["np"], rel=1e-3)
    assert fit["lambda"] == pytest.approx(KNOWN["lambda"], abs=1e-3)
    assert fit["rms_log"] < 1e-4


def test_pass_fit_keeps_lambda_in_range():
    # a device whose current falls slightly with VSD must still give a lambda the model accepts
    vsg, vsd, current, ut = sweep(dict(KNOWN, **{"lambda": 0.0}))
    current = current * (1 - 0.006 * vsd)
    fit = mf.fit_pass(vsg[vsg >= 0.2], vsd[vsg >= 0.2], current[vsg >= 0.2], ut)
    assert 0.0 <= fit["lambda"] < 1e-3
    assert fit["kp"] == pytest.approx(KNOWN["kp"], rel=0.05)


def test_pass_fit_from_other_start():
    # a small strong-inversion device with a low threshold, far from the kit's pass device
    other = {"kp": 2e-3, "vtp": 0.45, "np": 1.3, "lambda": 0.3}
    vsg, vsd, current, ut = sweep(other)
    fit = mf.fit_pass(vsg, vsd, current, ut)
    for name in other:
        assert fit[name] == pytest.approx(other[name], rel=0.01, abs=2e-3)


def test_pass_fit_catches_a_factor_of_two():
    vsg, vsd, current, ut = sweep(KNOWN)
    fit = mf.fit_pass(vsg, vsd, 2 * current, ut)
    assert fit["kp"] == pytest.approx(2 * KNOWN["kp"], rel=0.01)
    assert fit["vtp"] == pytest.approx(KNOWN["vtp"], abs=0.005)


def test_pass_fit_folder(tmp_path):
    vsg, vsd, current, _ = sweep(KNOWN, 85.0)
    write_sweeps(tmp_path, vsg, vsd, current, 85.0)
    fit = mf.pass_fit(str(tmp_path))
    assert sorted(fit) == ["kp", "lambda", "np", "vtp"]
    assert fit["kp"] == pytest.approx(KNOWN["kp"], rel=1e-3)
    assert fit["vtp"] == pytest.approx(KNOWN["vtp"], abs=1e-3)


def test_pass_sweep_errors(tmp_path):
    with pytest.raises(FitError, match="no pass_"):
        mf.read_pass_sweeps(str(tmp_path))
    (tmp_path / "pass_0.dat").write_text(" v-sweep id vsdv\n 0 1 2\n 0.1 1 2\n")
    with pytest.raises(FitError, match="header"):
        mf.read_pass_sweeps(str(tmp_path))
    (tmp_path / "pass_0.dat").write_text(" v-sweep id vsdv tempc\n 0 1 x 27\n 0.1 1 2 27\n")
    with pytest.raises(FitError, match="not numbers"):
        mf.read_pass_sweeps(str(tmp_path))
    (tmp_path / "pass_0.dat").write_text(" v-sweep id vsdv tempc\n 0 nan 2 27\n 0.1 1 2 27\n")
    with pytest.raises(FitError, match="non-finite"):
        mf.read_pass_sweeps(str(tmp_path))


def test_pass_fit_too_few_points():
    with pytest.raises(FitError, match="usable points"):
        mf.fit_pass([0.5, 0.6], [0.5, 0.5], [1e-6, 2e-6], 0.0259)


# ---------------------------------------------------------------------------------------------
# value lines
# ---------------------------------------------------------------------------------------------

def bias_wake(tau=0.4e-6, kng=0.2, kon=0.3, t_on=1.47e-6):
    """Bias current of the model's excess through a wake with NG falling at 1.6 us."""
    t = np.arange(0, 10e-6, 2e-9)
    ng = 1.8 - 1.05 * 0.5 * (1 + np.tanh((t - 1.7e-6) / 60e-9))
    start, fall = mf.bias_responses(t, ng, t_on, tau)
    return t, ng, 1e-6 * (1 + kon * start + kng * fall)


def test_bias_fit_known_answer():
    t, ng, current = bias_wake()
    params = mf.fit_bias(t, ng, current, 1.47e-6)
    assert abs(params["tau_b"] / 0.4e-6 - 1) < 0.02
    assert abs(params["kng"] / 0.2 - 1) < 0.02 and abs(params["kon"] / 0.3 - 1) < 0.02


def test_bias_fit_separates_the_kicks():
    t, ng, current = bias_wake(kng=0.0, kon=0.25)
    params = mf.fit_bias(t, ng, current, 1.47e-6)
    assert params["kng"] < 0.01 and abs(params["kon"] / 0.25 - 1) < 0.02


def test_bias_fit_folder(tmp_path):
    t, ng, current = bias_wake()
    lines = ["time v(ngb) ibias"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, ng, current)]
    (tmp_path / "bias.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "core.log").write_text("t_on = 1.47e-6\n")
    params = mf.bias_fit(tmp_path)
    assert abs(params["kon"] / 0.3 - 1) < 0.02
    (tmp_path / "core.log").write_text("t_core = 4.7e-7\n")
    with pytest.raises(FitError, match="t_on"):
        mf.bias_fit(tmp_path)


def test_bias_fit_needs_a_current():
    t, ng, current = bias_wake()
    with pytest.raises(FitError, match="no bias current"):
        mf.fit_bias(t, ng, 0 * current, 1.47e-6)


def test_values_read():
    text = "Circuit: bench\nt_en = 6.5609E-08\nnote: t_en is measured at EN_I\n  t_off =  3.8e-09 \n"
    assert mf.parse_values(text, ["t_en", "t_off"]) == {"t_en": 6.5609e-08, "t_off": 3.8e-09}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_values_last_one_wins(first, second):
    text = f"iq = {first}\nother = 5\niq = {second}\n"
    assert mf.parse_values(text, ["iq"]) == {"iq": second}


def test_values_other_names_ignored():
    # ngspice's own measure lines for other names carry more fields
    text = "en_up               =  1.000591e-06\nven_th = 1.04\ntargvalue = x y\n"
    assert mf.parse_values(text, ["ven_th"]) == {"ven_th": 1.04}


def test_values_missing():
    with pytest.raises(FitError, match="no line for t_off"):
        mf.parse_values("t_en = 1e-8\n", ["t_en", "t_off"], "pd.sp")


@pytest.mark.parametrize("line", [
    "t_en = ",
    "t_en = 1e-8 targ= 2e-6",
    "t_en = fast",
    "t_en = 1e-8 s",
])
def test_values_garbled(line):
    with pytest.raises(FitError, match="line 2: garbled"):
        mf.parse_values("Circuit: bench\n" + line + "\n", ["t_en"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_values_not_finite(value):
    with pytest.raises(FitError, match="not finite"):
        mf.parse_values(f"kdiv = {value}\n", ["kdiv"])


def test_log_error_line():
    text = "t_en = 1e-8\nERROR: enable edges not found\n"
    with pytest.raises(FitError, match="line 2: enable edges not found"):
        mf.log_faults(text)


@pytest.mark.parametrize("line", [
    "Error: Can't evaluate \"cgd_v[0]\"",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector cgs_s is not available or has zero length.",
])
def test_log_ngspice_fault(line):
    with pytest.raises(FitError, match="ngspice"):
        mf.log_faults("Circuit: bench\n" + line + "\n")


def test_log_first_fault_wins():
    text = "Error: Could not find include file x.spice\nERROR: fatal error in ngspice, exit(1)\n"
    with pytest.raises(FitError, match="line 1: ngspice: Error: Could not find include"):
        mf.log_faults(text)


def test_log_clean():
    mf.log_faults("Circuit: bench\nnote: VOUT 1.19 V\nNo. of Data Rows : 10038\n")


# ---------------------------------------------------------------------------------------------
# card
# ---------------------------------------------------------------------------------------------

def test_card_round_trip():
    params = {name: (k + 1) * 1.5e-7 for k, name in enumerate(mf.PARAMS)}
    text = mf.format_card(params)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".model kenrail_m kenrail"
    pairs = " ".join(line[1:] for line in lines[2:] if line.startswith("+")).split()
    read = {pair.split("=")[0]: float(pair.split("=")[1]) for pair in pairs}
    assert list(read) == list(mf.PARAMS)
    for name in mf.PARAMS:
        assert read[name] == pytest.approx(params[name], rel=1e-6)


def test_card_missing():
    params = full_params()
    del params["gm1"]
    with pytest.raises(FitError, match="no value for gm1"):
        mf.format_card(params)
    text = mf.format_card(params, allow_missing=True)
    assert "* incomplete: no value for gm1" in text
    assert "gm1=" not in text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-6"])
def test_card_not_finite(value, tmp_path):
    params = full_params()
    params["cout"] = value
    with pytest.raises(FitError, match="cout not finite"):
        mf.write_card(params, tmp_path / "params.spice")
    assert not (tmp_path / "params.spice").exists()


# ---------------------------------------------------------------------------------------------
# runner
# ---------------------------------------------------------------------------------------------

def test_deck_table():
    keys = [deck.key for deck in mf.DECKS]
    assert len(keys) == len(set(keys))
    names = [name for deck in mf.DECKS for name in deck.names]
    assert sorted(names) == sorted(mf.PARAMS)
    for deck in mf.DECKS:
        if deck.source == "own":
            assert (ROOT / "benches" / "model" / deck.file).is_file()


def test_deck_tokens():
    for deck in mf.DECKS:
        path = ROOT / "benches" / "model" / deck.file
        if deck.source != "own":
            continue
        text = path.read_text()
        assert text.startswith("* ")
        assert ".include $HEADER" in text and ".include $NETLIST" in text
        assert "set num_threads=1" in text
        if "tran " in text:
            assert "method=gear" in text


def test_only_unknown_deck():
    with pytest.raises(FitError, match="no deck ldo"):
        mf.select_decks("pd,ldo")
    assert [deck.key for deck in mf.select_decks("cout, pd")] == ["pd", "cout"]


FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
deck = open(sys.argv[-1]).read()
print("Circuit: fake")
for line in deck.splitlines():
    if line.startswith("*> "):
        print(line[3:])
sys.exit(int(deck.split("exit=")[1].split()[0]) if "exit=" in deck else 0)
"""


def run_fake(tmp_path, decks):
    """Run the CLI on fake decks with a fake ngspice that echoes the deck's '*> ' lines."""
    bench_dir = tmp_path / "benches"
    bench_dir.mkdir()
    for name, body in decks.items():
        (bench_dir / name).write_text(body)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE_NGSPICE)
    (bin_dir / "ngspice").chmod(0o755)
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"))
    code = ("import sys; from kenrail import modelfit as mf; "
            f"mf.BENCHES = {str(bench_dir)!r}; "
            "sys.exit(mf.main(sys.argv[1:]))")
    return subprocess.run([sys.executable, "-c", code, "blocks", "--out", str(tmp_path / "out"),
                           "--only", "cout"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_cli_incomplete_card(tmp_path):
    proc = run_fake(tmp_path, {"cout.sp": "* cout\n.include $HEADER\n*> cout = 1e-10\n"})
    assert proc.returncode == 1
    assert "model_cout = 1.000000e-10" in proc.stdout
    assert proc.stderr.startswith("ERROR: incomplete card")
    card = (tmp_path / "out" / "params.spice").read_text()
    assert "cout=1.000000e-10" in card and "* incomplete" in card
    # the tokens are replaced in the run folder's copy
    assert str(tmp_path / "h.spice") in (tmp_path / "out" / "cout" / "cout.sp").read_text()


@pytest.mark.parametrize("body, message", [
    ("*> cout = 1e-10\n*> ERROR: output capacitance out of range\n", "out of range"),
    ("*> Error: no such vector c\n*> cout = 1e-10\n", "ngspice: Error"),
    ("*> cout = 1e-10 F\n", "garbled"),
    ("*> note: nothing\n", "no line for cout"),
    ("*> cout = 1e-10\n* exit=1\n", "exit code 1"),
])
def test_cli_deck_fails(tmp_path, body, message):
    proc = run_fake(tmp_path, {"cout.sp": "* cout\n" + body})
    assert proc.returncode == 1
    assert "model_cout" not in proc.stdout
    assert proc.stderr.startswith("ERROR: cout.sp")
    assert message in proc.stderr


def test_cli_missing_deck(tmp_path):
    proc = run_fake(tmp_path, {})
    assert proc.returncode == 1
    assert "cout.sp: no deck" in proc.stderr


# ---------------------------------------------------------------------------------------------
# model against the transistors
# ---------------------------------------------------------------------------------------------

def test_error_known_answer():
    assert mf.worst_error_pct([1.1e-6], [1.0e-6]) == pytest.approx(10.0)
    assert mf.worst_error_pct([0.5e-6], [1.0e-6]) == pytest.approx(50.0)


@pytest.mark.parametrize("model, reference", [([1.2, 1.05], [1.0, 1.0]), ([1.05, 1.2], [1.0, 1.0])])
def test_error_worst_in_either_order(model, reference):
    assert mf.worst_error_pct(model, reference) == pytest.approx(20.0)


def test_error_relative_to_the_reference():
    # 1 against 2 is 50 %, 2 against 1 is 100 %: a swapped pair must show
    assert mf.worst_error_pct([1.0], [2.0]) == pytest.approx(50.0)
    assert mf.worst_error_pct([2.0], [1.0]) == pytest.approx(100.0)


@pytest.mark.parametrize("model, reference", [([], []), ([1.0], [1.0, 1.0]), ([1.0], [0.0]),
                                              ([1.0], [-1.0]), ([float("nan")], [1.0])])
def test_error_bad_input(model, reference):
    with pytest.raises(FitError):
        mf.worst_error_pct(model, reference)
