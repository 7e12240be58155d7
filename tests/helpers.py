# Command-line helpers for the tests

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, *args):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    """name = number lines of a command's output."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out
