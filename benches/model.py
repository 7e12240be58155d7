#!/usr/bin/env python3
"""kenrail model against the transistors"""

import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kenrail import frames, modelfit  # noqa: E402
from kenrail.measure import MeasureError, column, read_wrdata, settling_time  # noqa: E402

# wakes of benches/wake.sp and benches/model/model_wake.sp (EN edge, end of hold), in s
WAKES = ((1e-6, 11e-6), (26e-6, 36e-6))
BAND = 0.012


def transistor_deck(folder, header, netlist):
    """benches/wake.sp with the corner's header and cells in front."""
    with open(os.path.join(ROOT, "benches", "wake.sp"), encoding="utf-8") as handle:
        title, body = handle.read().split("\n", 1)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "wake.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', ROOT)}")
    return path


def start(path):
    folder = os.path.dirname(path)
    log = open(os.path.join(folder, "run.log"), "w", encoding="utf-8")
    proc = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT)
    return proc, log


def finish(proc, log, what):
    proc.wait()
    log.close()
    with open(log.name, encoding="utf-8", errors="replace") as handle:
        modelfit.log_faults(handle.read(), f"{what} ({log.name})")
    if proc.returncode != 0:
        raise modelfit.FitError(f"{what}: ngspice exit code {proc.returncode} ({log.name})")


def wake_times(path):
    data = read_wrdata(path)
    t = data["time"]
    v = column(data, "v(vout)", path)
    times = []
    for t0, t1 in WAKES:
        res = settling_time(t, v, t0, t1, band=BAND)
        if not res.settled:
            raise MeasureError(f"{path}: VOUT does not settle after the wake at {t0 * 1e6:g} us")
        times.append(res.time_s)
    return times


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    out = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and out):
        print("ERROR: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (a signoff command bench)")
        return 1
    began = time.monotonic()

    try:
        # transistor wake, alongside the block decks
        print("note: transistor wake running", flush=True)
        wake = start(transistor_deck(os.path.join(out, "wake"), header, netlist))

        # block decks and the parameter card, side by side (one ngspice process each)
        card = modelfit.run_blocks(os.path.join(out, "blocks"), header, netlist, ROOT,
                                   jobs=len(modelfit.DECKS))

        # model wake and frames
        runs = {}
        for name in ("model_wake", "frames"):
            folder = os.path.join(out, name)
            path = modelfit.prepare_deck(os.path.join(ROOT, "benches", "model", f"{name}.sp"),
                                         folder, header, netlist, ROOT)
            modelfit.write_card(card, os.path.join(folder, "params.spice"))
            print(f"note: {name} running", flush=True)
            runs[name] = start(path)
            finish(*runs[name], name)
        finish(*wake, "transistor wake")

        # compare the wakes
        model = wake_times(os.path.join(out, "model_wake", "model_wake.dat"))
        transistors = wake_times(os.path.join(out, "wake", "wake.dat"))
        for which, m, x in zip(("first", "second"), model, transistors):
            print(f"note: {which} wake: model {m * 1e6:.4f} us, transistors {x * 1e6:.4f} us")
            print(f"model_wake_us = {m * 1e6:.6g}")
            print(f"transistor_wake_us = {x * 1e6:.6g}")
        print(f"wake_err_pct = {modelfit.worst_error_pct(model, transistors):.6g}")

        # hundred frames
        status = frames.main([os.path.join(out, "frames", "frames.dat")])
        if status:
            return status
    except (modelfit.FitError, MeasureError, OSError) as exc:
        print(f"ERROR: {exc}")
        return 1
    print(f"note: model bench done in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
