#!/usr/bin/env python3
"""Post script of the step and step_fast benches: VOUT after each load edge.

Reads $SIGNOFF_DIR/step.dat (benches/step.sp), or $SIGNOFF_DIR/step_fast.dat with the argument
`fast` (benches/step_fast.sp); the decks' title comments give the times. The reference level is
the mean over the 0.2 us before each edge. After the edge up of the load: undershoot_mv, up to
26 us; after the edge down: overshoot_mv, up to 47 us. Each hold must end quiet: VOUT within 5 mV
peak to peak over its last 2 us, or the run is void. ring_ratio and ring_count follow each edge
(kenrail.measure ringing from the edge to the end of its hold, 2 mV floor). In the fast bench the
deviations are information only: they are printed as note lines and the ringing is judged. Any
failed measurement voids the run (exit status 1).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kenrail.measure import MeasureError, column, deviation, read_wrdata  # noqa: E402
from kenrail.measure import main as measure  # noqa: E402

# (edge, end of hold, direction, figure) in seconds
EDGES = ((5e-6, 26e-6, "down", "undershoot_mv"), (26e-6, 47e-6, "up", "overshoot_mv"))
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
        status |= measure(["ringing", data, "--from", repr(edge), "--to", repr(t1),
                           "--vec", "v(vout)", "--name", "ring"])
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
