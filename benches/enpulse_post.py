#!/usr/bin/env python3
"""Recovery of VOUT after each EN low pulse."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kenrail.measure import MeasureError, column, overshoot, read_wrdata, settling_time  # noqa: E402

# EN pulses (fall, width) in s, as in benches/enpulse.sp
PULSES = ((2e-6, 2e-9), (10e-6, 5e-9), (18e-6, 10e-9), (26e-6, 20e-9), (34e-6, 50e-9),
          (42e-6, 100e-9), (50e-6, 1e-6), (58e-6, 10e-6))
END = 75e-6
BAND = 0.012
REGULATING = (1.1, 1.3)


def error(message):
    line = "ERROR: " + message
    print(line, flush=True)
    print(line, file=sys.stderr, flush=True)
    return 1


def main():
    data = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "enpulse.dat")
    try:
        signals = read_wrdata(data)
        t = column(signals, "time", data)
        vout = column(signals, "v(vout)", data, complex_required=False)
    except MeasureError as exc:
        return error(str(exc))

    worst = 0.0
    worst_peak = 0.0
    for k, (fall, width) in enumerate(PULSES):
        rise = fall + width
        stop = PULSES[k + 1][0] if k + 1 < len(PULSES) else END
        try:
            res = settling_time(t, vout, rise, stop, band=BAND)
            peak = overshoot(t, vout, rise, stop)
        except MeasureError as exc:
            return error(f"pulse of {width * 1e9:g} ns: {exc}")
        inside = (t >= fall) & (t <= stop)
        lowest = float(np.min(vout[inside]))
        recovery = res.time_s
        verdict = ""
        # count a dead regulator as not recovered, because it settles too
        if not REGULATING[0] <= res.final <= REGULATING[1]:
            recovery = stop - rise
            verdict = f", not regulating (final {res.final:.4g} V)"
        elif not res.settled:
            verdict = ", not settled"
        print(f"note: EN low {width * 1e9:g} ns at {fall * 1e6:g} us: back within 12 mV "
              f"{recovery * 1e6:.4g} us after the rising edge, VOUT down to {lowest:.4g} V, "
              f"{peak * 1e3:.4g} mV over final{verdict}", flush=True)
        worst = max(worst, recovery)
        worst_peak = max(worst_peak, peak)
    print(f"t_recover_us = {worst * 1e6:.6g}", flush=True)
    print(f"overshoot_mv = {worst_peak * 1e3:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
