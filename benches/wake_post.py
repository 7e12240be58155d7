#!/usr/bin/env python3
"""Post script of the wake bench: settling, overshoot and ringing of VOUT after each wake.

Reads $SIGNOFF_DIR/wake.dat written by benches/wake.sp, whose title comment gives the frame
times. Each wake is judged from its EN edge to the end of its hold, against the final value (the
mean over the hold's last 0.2 us): t_settle_us into the 12 mV band, overshoot_mv above it, and
ring_ratio and ring_count of the extrema about it (kenrail.measure ringing, 2 mV floor). Any failed
measurement voids the run (exit status 1).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kenrail.measure import main as measure  # noqa: E402

# (EN edge, end of hold) in seconds
WAKES = ((1e-6, 11e-6), (26e-6, 36e-6))


def main():
    data = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat")
    status = 0
    for t0, t1 in WAKES:
        print(f"note: wake at {t0 * 1e6:g} us", flush=True)
        window = [data, "--from", repr(t0), "--to", repr(t1), "--vec", "v(vout)"]
        for command in (["settle", *window, "--band", "0.012", "--name", "t_settle_us"],
                        ["overshoot", *window, "--name", "overshoot_mv"],
                        ["ringing", *window, "--name", "ring"]):
            if measure(command) != 0:
                status = 1
            sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main())
