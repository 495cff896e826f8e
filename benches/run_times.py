#!/usr/bin/env python3
"""Each simulation's time in a sign-off run folder, by bench and corner, in CPU minutes.

Wall time from a run's command file to its log: CPU time only on a machine with a core a run.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    cmd, log = folder / "run.log.cmd", folder / "run.log"
    if not (cmd.is_file() or log.is_file()):
        cmd, log = folder / "command.log.cmd", folder / "command.log"
    if not (cmd.is_file() and log.is_file()):
        raise ValueError(f"{folder}: no run.log.cmd and run.log, nor command.log.cmd and "
                         f"command.log")
    end = max(p.stat().st_mtime for p in (log, folder / "post.log") if p.is_file())
    return (end - cmd.stat().st_mtime) / 60


def table(spec):
    times = defaultdict(float)
    corners = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner = re.split(r"_(?:sample_\d+|vdd_|t_)", run.name)[0]
            if corner not in corners:
                corners.append(corner)
            times[bench.name, corner] += run_minutes(run)
    if not times:
        raise ValueError(f"{spec}: no runs")
    benches = sorted({b for b, _ in times})
    lines = ["| bench | " + " | ".join(corners) + " | all |",
             "|---|" + "---|" * (len(corners) + 1)]
    for b in benches:
        row = [times.get((b, c), 0.0) for c in corners]
        lines.append(f"| {b} | " + " | ".join(f"{t:.1f}" for t in row) + f" | {sum(row):.1f} |")
    total = sum(times.values())
    lines.append("| all | " + " | ".join(f"{sum(times.get((b, c), 0.0) for b in benches):.1f}"
                                          for c in corners) + f" | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("spec", nargs="+", type=Path, help="build/signoff/NAME/spec folders")
    for spec in p.parse_args(argv).spec:
        print(f"{spec}: CPU minutes by bench and corner")
        print(table(spec))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:
        print(f"run_times: {exc}", file=sys.stderr)
        sys.exit(1)
