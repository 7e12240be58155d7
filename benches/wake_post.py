#!/usr/bin/env python3
"""Settling, overshoot and ringing of VOUT after each wake."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kenrail.measure import main as measure  # noqa: E402

# wakes (EN edge, end of hold) in s, as in benches/wake.sp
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
