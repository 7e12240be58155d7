# Datasheet curves

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from kenrail.measure import MeasureError, column, loop_gain, read_wrdata, unwrapped_phase_deg  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = ("5e-05", "0.0002", "0.001", "0.005")


class MissingData(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise MissingData(f"{path}: no such file (run the whole signoff run first)")
    return path


def figure(width=6.4, height=3.6):
    fig, ax = plt.subplots(figsize=(width, height), dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, out, name, note):
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path)} bytes)")


# two edges of VOUT side by side, at three corners
def two_edges(files, edges, span, titles, xlabel):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        data = read_wrdata(need(files[corner]))
        t = data["time"]
        v = column(data, "v(vout)")
        for ax, t0 in zip(axes, edges):
            keep = (t >= t0 + span[0]) & (t <= t0 + span[1])
            ax.plot((t[keep] - t0) * 1e6, v[keep], color=COLOURS[corner], label=corner)
    for ax, title in zip(axes, titles):
        ax.set_title(title, fontsize=10)
        ax.grid(True, alpha=0.3)
        ax.set_xlabel(xlabel)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    return fig


# wake at three corners
def wake(spec, out, note):
    files = {c: os.path.join(spec, "wake", f"{c}_iload_0.001", "wake.dat") for c in CORNERS}
    fig = two_edges(files, (1e-6, 26e-6), (-0.2e-6, 3.5e-6),
                    ("wake from full decay", "re-wake after 10 us off"), "time after EN rises (us)")
    save(fig, out, "wake.png", note)


# loop gain and phase at the four loads
def loop(spec, out, note):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    styles = dict(zip(LOADS, ("-", "--", "-.", ":")))
    for corner in CORNERS:
        for load in LOADS:
            folder = os.path.join(spec, "loop", f"{corner}_iload_{load}")
            runs = []
            for name in ("loop1.dat", "loop2.dat"):
                data = read_wrdata(need(os.path.join(folder, name)))
                runs.append((data["frequency"], {k: column(data, k) for k in ("vfbd", "vfbg", "ivi")}))
            f = runs[0][0]
            gain = loop_gain(runs[0][1], runs[1][1])
            label = f"{corner}, {float(load) * 1e3:g} mA"
            ax1.semilogx(f, 20 * np.log10(np.abs(gain)), styles[load], color=COLOURS[corner], label=label)
            ax2.semilogx(f, unwrapped_phase_deg(gain), styles[load], color=COLOURS[corner])
    ax1.axhline(0, color="0.5", lw=0.8)
    ax1.set_ylabel("loop gain (dB)")
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.legend(fontsize=6, ncol=3)
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
    save(fig, out, "loop.png", note)


# load steps with 1 us edges
def step(spec, out, note):
    files = {c: os.path.join(spec, "step", c, "step.dat") for c in CORNERS}
    fig = two_edges(files, (5e-6, 26e-6), (-1e-6, 8e-6),
                    ("50 uA to 5 mA in 1 us", "5 mA to 50 uA in 1 us"), "time after the edge starts (us)")
    save(fig, out, "step.png", note)


# supply rejection against frequency
def psrr(spec, out, note):
    fig, ax = figure()
    for corner in CORNERS:
        data = read_wrdata(need(os.path.join(spec, "psrr", f"{corner}_iload_0.005", "psrr.dat")))
        f = data["frequency"]
        rejection = -20 * np.log10(np.abs(column(data, "v(vout)") / column(data, "v(vin)")))
        ax.semilogx(f, rejection, color=COLOURS[corner], label=corner)
    ax.axvline(1e5, color="0.5", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("VIN to VOUT at 5 mA", fontsize=10)
    ax.legend(fontsize=8)
    save(fig, out, "psrr.png", note)


# VOUT mismatch histogram
def mismatch(spec, out, note):
    fig, ax = figure()
    for load, colour in (("0.001", "tab:blue"), ("0.005", "tab:orange")):
        values = []
        for log in sorted(glob.glob(os.path.join(spec, "mc", f"tt_iload_{load}_sample_*", "run.log"))):
            with open(log, encoding="utf-8") as handle:
                found = re.findall(r"^vout_mv\s*=\s*([-+0-9.eE]+)", handle.read(), re.M)
            if len(found) != 1:
                raise MissingData(f"{log}: expected one vout_mv line, found {len(found)}")
            values.append(float(found[0]))
        if len(values) < 2:
            raise MissingData(f"mc at {load} A: {len(values)} samples")
        values = np.array(values)
        label = f"{float(load) * 1e3:g} mA: sigma {values.std(ddof=1):.1f} mV, {len(values)} samples"
        ax.hist(values, bins=12, alpha=0.6, color=colour, label=label)
    ax.set_xlabel("VOUT (mV)")
    ax.set_ylabel("samples")
    ax.set_title("VOUT over mismatch at tt", fontsize=10)
    ax.legend(fontsize=8)
    save(fig, out, "mismatch.png", note)


# hundred frames on the model
def frames(spec, out, note):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100)
    for corner in CORNERS:
        data = read_wrdata(need(os.path.join(spec, "model", corner, "frames", "frames.dat")))
        t = data["time"]
        v = column(data, "v(vout)")
        ax1.plot(t * 1e3, v, color=COLOURS[corner], lw=0.5, label=corner)
        keep = t <= 42e-6
        ax2.plot(t[keep] * 1e6, v[keep], color=COLOURS[corner], label=corner)
    ax1.set_xlabel("time (ms)")
    ax1.set_title("a hundred frames on the model", fontsize=10)
    ax2.set_xlabel("time (us)")
    ax2.set_title("the first frame", fontsize=10)
    for ax in (ax1, ax2):
        ax.set_ylabel("VOUT (V)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    save(fig, out, "frames.png", note)


def check_values(values):
    with open(need(values), newline="", encoding="utf-8") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MissingData(f"{values}: no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="curves.py", description="Draw the datasheet curves from a signoff run.")
    parser.add_argument("run", help="the run folder, e.g. build/signoff/kenrail")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--name", required=True, help="the run's name, printed on every figure")
    args = parser.parse_args(argv)

    spec = os.path.join(args.run, "spec")
    check_values(os.path.join(spec, "values.csv"))
    note = f"kenrail, {args.name}"
    status = 0
    for draw in (wake, loop, step, psrr, mismatch, frames):
        print(f"drawing {draw.__name__}", flush=True)
        try:
            draw(spec, args.out, note)
        except (MissingData, MeasureError, OSError, ValueError) as exc:
            print(f"ERROR: {draw.__name__}: {exc}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
