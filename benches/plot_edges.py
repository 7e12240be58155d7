"""Edge plots of a signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kenrail.measure import MeasureError, read_wrdata  # noqa: E402

# windows (label, from, to) in s, after the decks' event times
LOAD_EDGES = [("load up", 4.8e-6, 8e-6), ("load down", 25.8e-6, 29e-6)]
PULSES = [(2e-6, 2e-9), (10e-6, 5e-9), (18e-6, 10e-9), (26e-6, 20e-9), (34e-6, 50e-9),
          (42e-6, 100e-9), (50e-6, 1e-6), (58e-6, 10e-6)]
WINDOWS = {
    "wake": [("wake", 0.8e-6, 4e-6), ("5 mA frame", 10.8e-6, 14e-6), ("EN low", 15.8e-6, 19e-6),
             ("re-wake", 25.8e-6, 29e-6)],
    "step": LOAD_EDGES,
    "step_fast": LOAD_EDGES,
    "enpulse": [(f"EN low {w * 1e9:g} ns", f - 0.1e-6, f + w + 3e-6) for f, w in PULSES],
}
INNER = ["ng", "n1", "n1m", "xcbuf.si", "xcbuf.so", "pb", "nb"]


def plot(data_file, bench, out_file):
    data = read_wrdata(str(data_file))
    lookup = {name.lower(): name for name in data}
    t = data[next(iter(data))]
    windows = WINDOWS[bench]
    fig, axes = plt.subplots(2, len(windows), figsize=(2.6 * len(windows), 4.2), sharex="col",
                             squeeze=False)
    for col, (label, start, stop) in enumerate(windows):
        inside = (t >= start) & (t <= stop)
        tu = t[inside] * 1e6
        top, bottom = axes[0][col], axes[1][col]
        top.plot(tu, data[lookup["v(vout)"]][inside], color="k", lw=0.8)
        top.set_title(label, fontsize=8)
        for node in INNER:
            key = lookup.get(f"v(xdut.xloop.{node})")
            if key:
                bottom.plot(tu, data[key][inside], lw=0.7, label=node.split(".")[-1].upper())
        bottom.set_xlabel("time (us)", fontsize=7)
        for ax in (top, bottom):
            ax.tick_params(labelsize=6)
            ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("VOUT (V)", fontsize=7)
    axes[1][0].set_ylabel("inner nodes (V)", fontsize=7)
    axes[1][-1].legend(fontsize=5, loc="best")
    fig.suptitle(f"{bench} {data_file.parent.name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_file, dpi=80)
    plt.close(fig)


def main(run, out):
    out.mkdir(parents=True, exist_ok=True)
    written = 0
    for bench in WINDOWS:
        for data_file in sorted(run.glob(f"spec/{bench}/*/{bench}.dat")):
            out_file = out / f"{bench}_{data_file.parent.name}.png"
            try:
                plot(data_file, bench, out_file)
            except (MeasureError, KeyError) as exc:
                print(f"ERROR: {data_file}: {exc}")
                return 1
            print(f"wrote {out_file}")
            written += 1
    if not written:
        print(f"ERROR: no wake, step, step_fast or enpulse data under {run}/spec")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 benches/plot_edges.py RUN_FOLDER OUT_FOLDER")
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
