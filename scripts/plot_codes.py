#!/usr/bin/env python3
"""Code against interval plot"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]


def codes(log):
    """Intervals in ns and codes from a convert bench log."""
    found = sorted((int(ps) / 1000, int(code))
                   for ps, code in re.findall(r"^code_t(\d+)ps = (\d+)$", log.read_text(), re.M))
    if len(found) < 6:
        raise SystemExit(f"error: {log} holds {len(found)} codes, not 6")
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_codes.py RUN_FOLDER OUT.png")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)

    # one line a corner, from the convert bench of the run
    for corner in CORNERS:
        log = run / "spec/convert" / corner / "command.log"
        print(f"reading {log}")
        points = codes(log)
        axes.plot([t for t, _ in points], [c for _, c in points], "o-", label=corner)

    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("code")
    axes.set_title("Malrit codes, analog blocks on transistors, logic co-simulated", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
