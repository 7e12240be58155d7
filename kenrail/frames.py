"""Wake and deviation of VOUT over duty-cycled EN frames."""

import argparse
import sys

import numpy as np

from kenrail.measure import MeasureError, column, fail, read_wrdata, settling_time

__all__ = ["FRAMES", "BAND", "SETTLE_AT", "DEVIATION_FROM", "Frame", "edges", "frame",
           "measure_frames", "main"]

FRAMES = 100
BAND = 0.012
SETTLE_AT = 3.9e-6
DEVIATION_FROM = 4e-6
HOLD = 0.2e-6


class Frame:
    """Figures of one frame, times in s and voltages in V."""

    def __init__(self, rise, fall, wake, settled, final, deviation, deviation_at):
        self.rise = rise
        self.fall = fall
        self.wake = wake
        self.settled = settled
        self.final = final
        self.deviation = deviation
        self.deviation_at = deviation_at

    def __repr__(self):
        return (f"Frame(rise={self.rise!r}, wake={self.wake!r}, settled={self.settled!r}, "
                f"deviation={self.deviation!r})")


def edges(t, en):
    """Rising and falling crossings of EN through half its swing, interpolated, in s."""
    t = np.asarray(t, dtype=float)
    en = np.asarray(en, dtype=float)
    low, high = float(np.min(en)), float(np.max(en))
    if not high - low > 0.1:
        raise MeasureError(f"EN never switches (it spans {low:.6g} to {high:.6g} V)")
    level = 0.5 * (low + high)

    def crossings(mask):
        k = np.nonzero(mask)[0]
        frac = (level - en[k]) / (en[k + 1] - en[k])
        return t[k] + frac * (t[k + 1] - t[k])

    rises = crossings((en[:-1] < level) & (en[1:] >= level))
    falls = crossings((en[:-1] >= level) & (en[1:] < level))
    return rises, falls


def frame(t, v, rise, fall, band=BAND):
    """Wake and deviation of one frame that starts with EN rising at `rise` and ends at `fall`.

    The settled value is VOUT's mean over the HOLD before rise + SETTLE_AT, the wake is the
    settling time into +/- band of it (measure.settling_time), and the deviation is the largest
    |VOUT - settled value| from rise + DEVIATION_FROM to fall.
    """
    if not fall > rise + DEVIATION_FROM:
        raise MeasureError(f"the frame at {rise * 1e6:.6g} us ends {(fall - rise) * 1e6:.6g} us "
                           f"after EN rises, before the deviation window opens")
    res = settling_time(t, v, rise, rise + SETTLE_AT, band=band, hold=HOLD)

    start = rise + DEVIATION_FROM
    inside = (t > start) & (t < fall)
    tw = np.concatenate(([start], t[inside], [fall]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(fall, t, v)]))
    error = np.abs(vw - res.final)
    k = int(np.argmax(error))
    return Frame(rise, fall, res.time_s, res.settled, res.final, float(error[k]), float(tw[k]))


def measure_frames(t, v, en, count=FRAMES, band=BAND):
    """Every frame's figures; raises MeasureError unless exactly `count` whole frames are found."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises, falls = edges(t, en)
    frames = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise MeasureError(f"EN rises at {rise * 1e6:.6g} us and does not fall before the "
                               f"data end at {t[-1] * 1e6:.6g} us")
        frames.append(frame(t, v, rise, later[0], band))
    if len(frames) != count:
        raise MeasureError(f"{len(frames)} frames found, {count} expected")
    return frames


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m kenrail.frames",
                                     description="worst wake and deviation over EN frames")
    parser.add_argument("data", help="wrdata file with time, VOUT and EN")
    parser.add_argument("--vec", default="v(vout)")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--band", type=float, default=BAND)
    return parser


def main(argv=None):
    """Print frames_wake_us, frames_dev_mv and frames_count; returns the exit status."""
    args = _parser().parse_args(argv)
    try:
        print(f"note: reading {args.data}", flush=True)
        data = read_wrdata(args.data)
        scale = next(iter(data))
        if scale.lower() != "time":
            raise MeasureError(f"{args.data}: the first column is '{scale}', expected 'time'")
        t = data[scale]
        v = column(data, args.vec, args.data, complex_required=False)
        en = column(data, args.en, args.data, complex_required=False)
        frames = measure_frames(t, v, en, args.frames, args.band)
    except MeasureError as exc:
        fail(exc)
        return 1

    # worst frames
    slow = max(frames, key=lambda item: item.wake)
    far = max(frames, key=lambda item: item.deviation)
    unsettled = [item for item in frames if not item.settled]
    print(f"note: slowest wake in the frame at {slow.rise * 1e6:.6g} us, "
          f"largest deviation at {far.deviation_at * 1e6:.6g} us")
    if unsettled:
        print(f"note: {len(unsettled)} frames not settled by {SETTLE_AT * 1e6:g} us, the first "
              f"at {unsettled[0].rise * 1e6:.6g} us")
    print(f"frames_wake_us = {slow.wake * 1e6:.6g}")
    print(f"frames_dev_mv = {far.deviation * 1e3:.6g}")
    print(f"frames_count = {len(frames)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
