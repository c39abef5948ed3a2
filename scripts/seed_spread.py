#!/usr/bin/env python3
"""Untrimmed spread of the ring bench's mismatch seeds at one corner"""

import re
import statistics
import sys
from pathlib import Path

SAMPLES = 12
FIGURES = ["untrimmed_interpolated_ps", "resolution_ps", "trim_code", "trim_residual_steps"]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: seed_spread.py RING_RUNS_FOLDER CORNER")
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    rows = []
    for sample in range(1, SAMPLES + 1):
        log = folder / f"{corner}_sample_{sample}" / "run.log"
        if not log.exists():
            raise SystemExit(f"error: {log} is missing")
        text = log.read_text()
        values = {}
        for name in FIGURES:
            found = re.findall(rf"^{name} = (\S+)$", text, re.M)
            if len(found) != 1:
                raise SystemExit(f"error: {log} gives {len(found)} values of {name}")
            values[name] = float(found[0])
        rows.append(values)
    untrimmed = [row["untrimmed_interpolated_ps"] for row in rows]
    trimmed = [row["resolution_ps"] for row in rows]
    print(f"{corner}: {SAMPLES} seeds, untrimmed at the default code (interpolated between codes 0 and 255): "
          f"mean {statistics.mean(untrimmed):.2f} ps, sigma {statistics.stdev(untrimmed):.2f} ps, "
          f"{min(untrimmed):.2f} to {max(untrimmed):.2f} ps")
    print(f"{corner}: after each seed's own search: {min(trimmed):.2f} to {max(trimmed):.2f} ps, codes "
          f"{', '.join(str(int(row['trim_code'])) for row in rows)}")
    print(f"{corner}: landed at most {max(row['trim_residual_steps'] for row in rows):.2f} mean trim steps "
          f"from the target")


if __name__ == "__main__":
    main()
