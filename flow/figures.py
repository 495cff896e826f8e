"""The flow's figures from its reports: routing violations, least setup and hold slack of the corners."""
import argparse
import json
import math
import os
import re
import sys

BASE = "build/flow/{}/ihp-sg13g2/ctrl/base"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as e:
        raise ReportError(f"route metrics unreadable: {e}")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: {key} missing or not a count ({value!r})")
        total += value
    return total


def corner_slacks(text, corners=CORNERS):
    """{(kind, corner): ns} from lines 'setup_slack_ns slow = 9.06'; every line parsed."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(setup|hold)_slack_ns\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise ReportError(f"unparsed line in the slack report: {line!r}")
        kind, corner, value = m.groups()
        try:
            ns = float(value)
        except ValueError:
            raise ReportError(f"slack not a number: {line!r}")
        if not math.isfinite(ns):
            raise ReportError(f"slack not finite: {line!r}")
        if (kind, corner) in slacks:
            raise ReportError(f"{kind} slack at {corner} twice")
        slacks[(kind, corner)] = ns
    for kind in ("setup", "hold"):
        for corner in corners:
            if (kind, corner) not in slacks:
                raise ReportError(f"no {kind} slack at {corner}")
    return slacks


def least(slacks, kind):
    return min(v for (k, _), v in slacks.items() if k == kind)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--route", default=os.path.join(BASE.format("logs"), "5_2_route.json"))
    ap.add_argument("--slack", default=os.path.join(BASE.format("reports"), "6_corner_slack.rpt"))
    args = ap.parse_args(argv)
    try:
        with open(args.route) as f:
            violations = route_violations(f.read())
        with open(args.slack) as f:
            slacks = corner_slacks(f.read())
    except (OSError, ReportError) as e:
        print(f"figures: {e}", file=sys.stderr)
        return 1
    for (kind, corner), ns in sorted(slacks.items()):
        print(f"* {kind} slack at {corner}: {ns:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {least(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {least(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
