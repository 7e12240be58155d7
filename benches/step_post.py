#!/usr/bin/env python3
"""VOUT deviation and ringing after each load edge."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kenrail.measure import MeasureError, column, deviation, read_wrdata  # noqa: E402
from kenrail.measure import main as measure  # noqa: E402

# load edges (edge, end of hold, direction, figure) in s, as in benches/step.sp
EDGES = ((5e-6, 26e-6, "down", "undershoot_mv"), (26e-6, 47e-6, "up", "overshoot_mv"))

# void the run unless each hold ends within 5 mV peak to peak over its last 2 us
RING_WINDOW = 2e-6
RING_MAX_MV = 5


def fast_deviation(data, edge, t1, direction, name):
    try:
        signals = read_wrdata(data)
        vout = column(signals, "v(vout)", data, complex_required=False)
        dev = deviation(column(signals, "time", data), vout, edge, t1, direction)
    except MeasureError as exc:
        print(f"ERROR: {name}: {exc}", flush=True)
        print(f"ERROR: {name}: {exc}", file=sys.stderr, flush=True)
        return 1
    print(f"note: {name} {dev * 1e3:.6g} mV (100 ns edge, information only)", flush=True)
    return 0


def main(argv):
    fast = argv == ["fast"]
    if argv and not fast:
        print(f"ERROR: step_post.py: unknown arguments {' '.join(argv)}", flush=True)
        return 1
    data = os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                        "step_fast.dat" if fast else "step.dat")
    status = 0
    for edge, t1, direction, name in EDGES:
        print(f"note: load edge at {edge * 1e6:g} us", flush=True)
        if fast:
            status |= fast_deviation(data, edge, t1, direction, name)
        else:
            status |= measure(["step", data, "--edge", repr(edge), "--to", repr(t1),
                               "--dir", direction, "--name", name, "--vec", "v(vout)",
                               "--ring-window", repr(RING_WINDOW),
                               "--ring-max-mv", repr(RING_MAX_MV)])
        sys.stdout.flush()

        # judge N1M too, because a burst can ride on VOUT's slow tail without crossing final
        for vec, figure in (("v(vout)", "ring"), ("v(xdut.xloop.n1m)", "inner_ring")):
            status |= measure(["ringing", data, "--from", repr(edge), "--to", repr(t1),
                               "--vec", vec, "--name", figure])
            sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
