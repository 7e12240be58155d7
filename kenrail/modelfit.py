"""kenrail model parameters"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kenrail.measure import MeasureError, column, fail, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"

# model parameters in card order
PARAMS = (
    "ven_th", "t_en", "t_off", "g_clamp", "t_core",
    "itail", "gm1", "g1", "c1", "cm", "gmm", "vmq",
    "i2q", "i2max", "gm2", "v1q", "g2", "c2",
    "ibuf", "gmi", "gmo", "iexcess", "vsiq", "vsoq", "ci", "co", "rd", "cd",
    "vbiq", "vboq", "ibi", "ibo", "gbi", "gbo", "cbi", "cbo", "cgi", "cgo",
    "kp", "vtp", "np", "lambda", "cgs", "cgd", "rdiv", "kdiv",
    "cout", "iq", "ipd", "tau_b", "kng", "kon",
)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(Exception):
    """A deck, a fit or a card that cannot give its parameters; the message is one line."""


# ---------------------------------------------------------------------------------------------
# read value lines and logs
# ---------------------------------------------------------------------------------------------

_VALUE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)$")
_NGSPICE_FAULT = re.compile(r"^\s*(Error\b|Fatal\b|.*simulation\(s\) aborted|.*[Tt]imestep too small"
                            r"|Warning from checkvalid)")


def parse_values(text, names, where="log"):
    """Values of the lines `name = value` for the given names.

    A name printed more than once takes its last value. Lines of other names are ignored.
    Raises FitError on a line of one of the names whose value is not exactly one finite
    number, and on a name that no line gives.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, rest = match.group(1), match.group(2).split()
        try:
            if len(rest) != 1:
                raise ValueError
            value = float(rest[0])
        except ValueError:
            raise FitError(f"{where}: line {number}: garbled value line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FitError(f"{where}: line {number}: {name} is not finite ({rest[0]})")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{where}: no line for {', '.join(missing)}")
    return values


def log_faults(text, where="log"):
    """Raise FitError on the first ERROR: line or ngspice error of a log."""
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("ERROR:"):
            raise FitError(f"{where}: line {number}: {line[6:].strip()}")
        if _NGSPICE_FAULT.match(line):
            raise FitError(f"{where}: line {number}: ngspice: {line.strip()}")


# ---------------------------------------------------------------------------------------------
# fit the pass device
# ---------------------------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def pass_current(vsg, vsd, kp, vtp, np_, lam, ut):
    """Pass-device current of the model (the whole device)."""
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    scale = 2 * np_ * ut
    x = np.logaddexp(0.0, (vsg - vtp) / scale)
    vdsat = scale * x
    return kp * scale ** 2 * x ** 2 * np.tanh(vsd / (vdsat + 0.05)) * (1 + lam * vsd)


def _pass_start(vsg, vsd, current, ut):
    """Starting point from the square-law line and the subthreshold slope."""
    sat = vsd >= 0.5 * vsd.max()
    strong = sat & (current > 0.3 * current[sat].max())
    slope, cut = np.polyfit(vsg[strong], np.sqrt(current[strong]), 1)
    kp = max(slope, 1e-6) ** 2
    vtp = -cut / slope if slope > 0 else 0.5
    weak = sat & (current > 1e-9) & (current < 1e-6)
    np_ = 1.3
    if weak.sum() >= 3:
        gain = np.polyfit(vsg[weak], np.log(current[weak]), 1)[0]
        if gain > 0:
            np_ = min(max(1.0 / (gain * ut), 1.0), 3.0)
    return np.array([math.log(kp), vtp, math.log(np_), math.sqrt(0.1)])


def fit_pass(vsg, vsd, current, ut, floor=1e-9, iterations=200):
    """Least-squares fit of kp, vtp, np and lambda to a pass-device sweep.

    The residual is the difference of log(current + floor), so weak inversion weighs as much
    as strong inversion and currents far below the floor do not count. Returns a dict with the
    four parameters and 'rms_log', the rms of the residual. kp and np are fitted as logarithms
    and lambda as a square root, so that none can leave its range in the model.
    """
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = np.isfinite(current) & (current > 0)
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]
    if vsg.size < 8:
        raise FitError(f"pass fit: {vsg.size} usable points, 8 or more are needed")
    target = np.log(current + floor)

    def residual(q):
        model = pass_current(vsg, vsd, math.exp(q[0]), q[1], math.exp(q[2]), q[3] ** 2, ut)
        return np.log(model + floor) - target

    # refine by Levenberg-Marquardt
    q = _pass_start(vsg, vsd, current, ut)
    r = residual(q)
    cost = float(r @ r)
    damping = 1e-3
    steps = np.array([1e-6, 1e-6, 1e-6, 1e-6])
    for _ in range(iterations):
        jac = np.empty((r.size, q.size))
        for k in range(q.size):
            dq = np.zeros_like(q)
            dq[k] = steps[k]
            jac[:, k] = (residual(q + dq) - residual(q - dq)) / (2 * steps[k])
        normal = jac.T @ jac
        grad = jac.T @ r
        improved = False
        while damping < 1e10:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -grad)
            trial = q + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                q, r, damping, improved = trial, r_trial, max(damping / 3, 1e-9), True
                break
            damping *= 4
        if not improved or abs(cost - cost_trial) < 1e-12 * max(cost, 1e-30):
            cost = min(cost, cost_trial) if improved else cost
            break
        cost = cost_trial
    params = {"kp": math.exp(q[0]), "vtp": float(q[1]), "np": math.exp(q[2]),
              "lambda": float(q[3]) ** 2, "rms_log": math.sqrt(cost / r.size)}
    if not all(math.isfinite(v) for v in params.values()):
        raise FitError("pass fit: no finite solution")
    return params


def read_pass_sweeps(folder):
    """VSG, VSD, current and temperature from the pass deck's pass_*.dat files."""
    files = sorted(glob.glob(os.path.join(folder, "pass_*.dat")))
    if not files:
        raise FitError(f"{folder}: no pass_*.dat sweep")
    columns = {"v-sweep": [], "id": [], "vsdv": [], "tempc": []}
    for path in files:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
        if not lines or lines[0] != list(columns):
            raise FitError(f"{path}: header is not {' '.join(columns)}")
        try:
            data = np.array(lines[1:], dtype=float)
        except ValueError:
            raise FitError(f"{path}: a row is not numbers") from None
        if data.ndim != 2 or data.shape[1] != len(columns) or data.shape[0] < 2:
            raise FitError(f"{path}: no data rows")
        if not np.all(np.isfinite(data)):
            raise FitError(f"{path}: non-finite value")
        for k, name in enumerate(columns):
            columns[name].append(data[:, k])
    vsg, current, vsd, temp = (np.concatenate(columns[name]) for name in columns)
    return vsg, vsd, current, float(temp[0])


# Fit from weak inversion to just past the wake's deepest gate drive.
# Currents under 100 nA weigh less, because the shared shape cannot follow the drain's pull on
# the weak-inversion current, and a full weight there costs 30 to 50 % in the mA range.
PASS_FIT_VSG = (0.2, 1.2)
PASS_FIT_VSD = (0.05, 2.0)
PASS_FIT_FLOOR = 1e-7


def pass_fit(folder):
    """Registered fit of pass.sp: kp, vtp, np and lambda from its sweeps."""
    vsg, vsd, current, temp = read_pass_sweeps(folder)
    use = ((vsg >= PASS_FIT_VSG[0]) & (vsg <= PASS_FIT_VSG[1])
           & (vsd >= PASS_FIT_VSD[0]) & (vsd <= PASS_FIT_VSD[1]))
    params = fit_pass(vsg[use], vsd[use], current[use], thermal_voltage(temp),
                      floor=PASS_FIT_FLOOR)
    print(f"note: pass fit at {temp:g} C, rms log error {params['rms_log']:.3f} over "
          f"{int(use.sum())} points", flush=True)
    return {name: params[name] for name in ("kp", "vtp", "np", "lambda")}


# ---------------------------------------------------------------------------------------------
# fit the bias excess
# ---------------------------------------------------------------------------------------------

def bias_responses(t, ng, t_on, tau):
    """Responses of the model's bias excess to the core start and to NG, for a given tau.

    The excess b obeys tau db/dt + b = tau d(kon on - kng NG)/dt, so it is kon times the
    first response plus kng times the second.
    """
    start = np.where(t >= t_on, np.exp(-np.clip(t - t_on, 0.0, None) / tau), 0.0)
    fall = np.zeros_like(t)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        decay = math.exp(-dt / tau)
        fall[k] = fall[k - 1] * decay - (ng[k] - ng[k - 1]) * (1 + decay) / 2
    return start, fall


def fit_bias(t, ng, current, t_on, span=4e-6):
    """tau_b, kng and kon from the bias current through a wake.

    The excess is the current over its value at the end, from the core start to span later.
    For each time constant on a grid, kng and kon follow from a linear least-squares fit, and
    the best one is refined on a finer grid.
    """
    t = np.asarray(t, dtype=float)
    ng = np.asarray(ng, dtype=float)
    current = np.asarray(current, dtype=float)
    final = float(np.mean(current[t >= t[-1] - 1e-6]))
    if not final > 0:
        raise FitError("bias fit: no bias current at the end of the wake")
    excess = current / final - 1
    use = (t >= t_on - 0.05e-6) & (t <= t_on + span)
    if use.sum() < 20:
        raise FitError(f"bias fit: {int(use.sum())} points after the core start, 20 or more are needed")

    def solve(tau):
        start, fall = bias_responses(t, ng, t_on, tau)
        a = np.column_stack([start[use], fall[use]])
        coef, *_ = np.linalg.lstsq(a, excess[use], rcond=None)
        resid = float(np.sum((a @ coef - excess[use]) ** 2))
        return resid, coef

    grid = np.logspace(-8, -5, 121)
    k = int(np.argmin([solve(x)[0] for x in grid]))
    if k in (0, len(grid) - 1):
        raise FitError("bias fit: the time constant is at the edge of its search range")
    fine = np.logspace(math.log10(grid[k - 1]), math.log10(grid[k + 1]), 101)
    tau = float(fine[int(np.argmin([solve(x)[0] for x in fine]))])
    resid, (kon, kng) = solve(tau)
    return {"tau_b": tau, "kng": max(float(kng), 0.0), "kon": max(float(kon), 0.0),
            "rms": math.sqrt(resid / use.sum())}


def bias_fit(folder):
    """Registered fit of core.sp: tau_b, kng and kon from copy B's bias monitor."""
    path = os.path.join(folder, "bias.dat")
    try:
        data = read_wrdata(path)
        t = data["time"]
        ng = column(data, "v(ngb)", path)
        current = column(data, "ibias", path)
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    with open(os.path.join(folder, "core.log"), encoding="utf-8", errors="replace") as handle:
        t_on = parse_values(handle.read(), ("t_on",), "core.log")["t_on"]
    params = fit_bias(t, ng, current, t_on)
    print(f"note: bias fit, tau_b {params['tau_b'] * 1e6:.3f} us, kng {params['kng']:.4f} 1/V, "
          f"kon {params['kon']:.4f}, rms {params['rms']:.4f}", flush=True)
    return params


# ---------------------------------------------------------------------------------------------
# write the card
# ---------------------------------------------------------------------------------------------

def format_card(params, names=PARAMS, allow_missing=False):
    """The .model card; raises FitError on a missing or non-finite parameter."""
    bad = [name for name in names
           if name in params and not (isinstance(params[name], (int, float))
                                      and math.isfinite(params[name]))]
    if bad:
        raise FitError(f"card: {', '.join(bad)} not finite")
    missing = [name for name in names if name not in params]
    if missing and not allow_missing:
        raise FitError(f"card: no value for {', '.join(missing)}")
    lines = ["* kenrail model parameters"]
    if missing:
        lines.append(f"* incomplete: no value for {' '.join(missing)}")
    lines.append(".model kenrail_m kenrail")
    present = [name for name in names if name in params]
    for k in range(0, len(present), 4):
        lines.append("+ " + " ".join(f"{name}={params[name]:.6e}" for name in present[k:k + 4]))
    return "\n".join(lines) + "\n"


def write_card(params, path, names=PARAMS, allow_missing=False):
    text = format_card(params, names, allow_missing)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return text


# ---------------------------------------------------------------------------------------------
# run the decks
# ---------------------------------------------------------------------------------------------

# A deck must yield its names, printed by the deck or returned by its fit. A deck of source
# "own" takes its fit from FITS below, and one of source "stage" from kenrail.stagefit.FITS.
Deck = namedtuple("Deck", "key file names source")

DECKS = (
    Deck("pd", "pd.sp", ("ven_th", "t_en", "t_off", "g_clamp"), "own"),
    Deck("core", "core.sp", ("t_core", "iq", "ipd", "tau_b", "kng", "kon"), "own"),
    Deck("pass", "pass.sp", ("kp", "vtp", "np", "lambda", "cgs", "cgd", "rdiv", "kdiv"), "own"),
    Deck("cout", "cout.sp", ("cout",), "own"),
    Deck("ea", "ea.sp", ("itail", "gm1", "g1", "c1", "cm", "gmm", "vmq"), "stage"),
    Deck("stage2", "stage2.sp", ("i2q", "i2max", "gm2", "v1q", "g2", "c2"), "stage"),
    Deck("cbuf", "cbuf.sp", ("ibuf", "gmi", "gmo", "iexcess", "vsiq", "vsoq", "ci", "co", "rd",
                             "cd", "vbiq", "vboq", "ibi", "ibo", "gbi", "gbo", "cbi", "cbo",
                             "cgi", "cgo"), "stage"),
)

FITS = {"pass.sp": pass_fit, "core.sp": bias_fit}


def select_decks(only=None):
    if not only:
        return list(DECKS)
    keys = [key.strip() for key in only.split(",") if key.strip()]
    known = {deck.key: deck for deck in DECKS}
    unknown = [key for key in keys if key not in known]
    if unknown:
        raise FitError(f"--only: no deck {', '.join(unknown)} (decks: {', '.join(known)})")
    return [deck for deck in DECKS if deck.key in keys]


def fit_table(decks):
    """Own fits merged with kenrail.stagefit.FITS, which must exist if a stage deck is run."""
    fits = dict(FITS)
    if any(deck.source == "stage" for deck in decks):
        try:
            from kenrail import stagefit
        except ImportError as exc:
            raise FitError(f"kenrail.stagefit cannot be imported ({exc})") from None
        fits.update(stagefit.FITS)
    return fits


def prepare_deck(source, folder, header, netlist, root):
    with open(source, encoding="utf-8") as handle:
        text = handle.read()
    for token, value in (("$HEADER", header), ("$NETLIST", netlist), ("$ROOT", root)):
        text = text.replace(token, str(value))
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(source))
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


# The block decks run without ngspice's HSPICE compatibility mode (ngbehavior=hsa), which gives
# the same operating points here but makes every point of their DC sweeps fall back to gmin
# stepping, ten times slower. The compiled model is not needed by them.
BLOCK_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")


def block_environment(out):
    """Environment whose ngspice reads out/.spiceinit with BLOCK_INIT."""
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(BLOCK_INIT) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(out))


def run_deck(deck, out, header, netlist, root, fits, benches=None, env=None):
    """Run one deck in its own folder and return its parameters."""
    source = os.path.join(benches or BENCHES, deck.file)
    if not os.path.isfile(source):
        raise FitError(f"{deck.file}: no deck {source}")
    folder = os.path.join(out, deck.key)
    path = prepare_deck(source, folder, header, netlist, root)
    log_path = os.path.join(folder, deck.key + ".log")
    with open(log_path, "w", encoding="utf-8") as log:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=env if env is not None else block_environment(out))
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    where = f"{deck.file} ({log_path})"
    log_faults(text, where)
    if proc.returncode != 0:
        raise FitError(f"{where}: ngspice exit code {proc.returncode}")

    # fit first, then read the names the fit did not give from the log
    values = {}
    fit = fits.get(deck.file)
    if fit is not None:
        try:
            result = fit(folder)
        except FitError:
            raise
        except Exception as exc:
            raise FitError(f"{deck.file}: fit failed ({exc.__class__.__name__}: {exc})") from None
        values.update({name: float(result[name]) for name in deck.names if name in result})
    printed = [name for name in deck.names if name not in values]
    if printed:
        values.update(parse_values(text, printed, where))
    missing = [name for name in deck.names if name not in values]
    if missing:
        raise FitError(f"{deck.file}: no value for {', '.join(missing)}")
    bad = [name for name in deck.names if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"{deck.file}: {', '.join(bad)} not finite")
    return {name: values[name] for name in deck.names}


def run_blocks(out, header, netlist, root=ROOT, only=None, benches=None, jobs=1):
    """Run the decks, up to jobs at once, print the parameters and write out/params.spice.

    The decks are independent, so they may run side by side, one ngspice process each. Once
    all have ended, the error of the first failed deck in table order is raised.
    """
    decks = select_decks(only)
    fits = fit_table(decks)
    os.makedirs(out, exist_ok=True)
    env = block_environment(out)

    def one(deck):
        start = time.monotonic()
        print(f"note: {deck.file} running", flush=True)
        values = run_deck(deck, out, header, netlist, root, fits, benches, env)
        print(f"note: {deck.file} done in {time.monotonic() - start:.1f} s", flush=True)
        return values

    params = {}
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futures = [pool.submit(one, deck) for deck in decks]
        for future in futures:
            params.update(future.result())
    for name in PARAMS:
        if name in params:
            print(f"model_{name} = {params[name]:.6e}")
    card = os.path.join(out, "params.spice")
    missing = [name for name in PARAMS if name not in params]
    write_card(params, card, allow_missing=True)
    if missing:
        raise FitError(f"incomplete card {card}: no value for {', '.join(missing)}")
    print(f"note: card written to {card}", flush=True)
    return params


# ---------------------------------------------------------------------------------------------
# compare with the transistors
# ---------------------------------------------------------------------------------------------

def worst_error_pct(model, reference):
    """Largest |model - reference| / reference over paired figures, in percent."""
    model = [float(x) for x in model]
    reference = [float(x) for x in reference]
    if not model or len(model) != len(reference):
        raise FitError(f"{len(model)} model figures against {len(reference)} references")
    if not all(math.isfinite(x) for x in model + reference):
        raise FitError("a figure to compare is not finite")
    if any(x <= 0 for x in reference):
        raise FitError("a reference figure is zero or negative")
    return max(abs(m - r) / r * 100.0 for m, r in zip(model, reference))


# ---------------------------------------------------------------------------------------------
# plot the pass fit
# ---------------------------------------------------------------------------------------------

def plot_pass(folder, path, params=None):
    """Pass-device sweep against the fit, linear and log current (needs matplotlib)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vsg, vsd, current, temp = read_pass_sweeps(folder)
    if params is None:
        params = pass_fit(folder)
    ut = thermal_voltage(temp)
    fig, axes = plt.subplots(1, 3, figsize=(16, 5))
    for level in np.unique(vsd):
        pick = vsd == level
        model = pass_current(vsg[pick], level, params["kp"], params["vtp"], params["np"],
                             params["lambda"], ut)
        line, = axes[0].plot(vsg[pick], current[pick] * 1e3, ".", ms=3)
        axes[0].plot(vsg[pick], model * 1e3, "-", color=line.get_color(), label=f"{level:g} V")
        axes[1].semilogy(vsg[pick], current[pick], ".", ms=3, color=line.get_color())
        axes[1].semilogy(vsg[pick], model, "-", color=line.get_color())
        ok = current[pick] > 1e-9
        axes[2].plot(vsg[pick][ok], 100 * (model[ok] / current[pick][ok] - 1), "-",
                     color=line.get_color())
    axes[0].set(xlabel="VSG (V)", ylabel="current (mA)", title="pass device: dots sweep, lines fit")
    axes[0].legend(title="VSD", fontsize=7)
    axes[1].set(xlabel="VSG (V)", ylabel="current (A)", ylim=(1e-12, None))
    axes[2].set(xlabel="VSG (V)", ylabel="fit error (%)", ylim=(-50, 50),
                title="where the sweep is above 1 nA")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.suptitle(f"{folder}: kp {params['kp']:.4g} A/V2, vtp {params['vtp']:.4g} V, "
                 f"np {params['np']:.4g}, lambda {params['lambda']:.4g} 1/V, {temp:g} C")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


# ---------------------------------------------------------------------------------------------
# parse the command line
# ---------------------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m kenrail.modelfit",
                                     description="kenrail model parameters from block benches")
    sub = parser.add_subparsers(dest="command")
    sub.required = True

    p = sub.add_parser("blocks", help="run the block decks and write DIR/params.spice")
    p.add_argument("--out", required=True)
    p.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    p.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    p.add_argument("--root", default=str(ROOT))
    p.add_argument("--only", help="comma-separated deck keys: " + ",".join(d.key for d in DECKS))
    p.add_argument("--jobs", type=int, default=1, help="decks run at once (default 1)")

    p = sub.add_parser("plot", help="plot DIR/pass's sweep against its fit")
    p.add_argument("dir")
    p.add_argument("--png")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "blocks":
            if not args.header or not args.netlist:
                raise FitError("no corner: set SIGNOFF_HEADER and SIGNOFF_NETLIST, or give "
                               "--header and --netlist")
            for path in (args.header, args.netlist):
                if not os.path.isfile(path):
                    raise FitError(f"no such file {path}")
            run_blocks(os.path.abspath(args.out), os.path.abspath(args.header),
                       os.path.abspath(args.netlist), os.path.abspath(args.root), args.only,
                       jobs=args.jobs)
        else:
            folder = os.path.join(args.dir, "pass")
            png = args.png or os.path.join(args.dir, "pass_fit.png")
            print(f"note: plot written to {plot_pass(folder, png)}")
    except FitError as exc:
        fail(exc)
        return 1
    except Exception as exc:
        fail(f"internal error: {exc.__class__.__name__}: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
