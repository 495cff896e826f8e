"""Runs ctrl_tb on the RTL and on the routed netlist; prints the summed failures and unknown outputs."""
import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CELL_MODELS = "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v"
NAMES = ("samples", "failures", "unknown_outputs")


class BenchError(Exception):
    pass


def parse_counts(text):
    """The bench's counts from its output; each once, whole numbers, after a clean finish."""
    counts = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in NAMES:
            continue
        name, value = m.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        counts[name] = int(value)
    missing = [n for n in NAMES if n not in counts]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    if counts["samples"] == 0:
        raise BenchError("no samples checked")
    if "$finish called" not in text:
        raise BenchError("the bench did not reach its end")
    return counts


def run(label, sources, defines, workdir):
    vvp = os.path.join(workdir, f"{label}.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-D{d}" for d in defines] + sources
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    if comp.returncode != 0 or not os.path.exists(vvp):
        raise BenchError(f"{label}: iverilog failed\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=300)
    if sim.returncode != 0:
        raise BenchError(f"{label}: vvp failed\n{sim.stdout}{sim.stderr}")
    with open(os.path.join(workdir, f"{label}.log"), "w") as f:
        f.write(sim.stdout)
    counts = parse_counts(sim.stdout)
    print(f"* {label}: {counts['samples']} samples, {counts['failures']} failures, "
          f"{counts['unknown_outputs']} unknown outputs")
    return counts


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", help="the flow's routed netlist (6_final.v)")
    ap.add_argument("--no-rtl", action="store_true")
    ap.add_argument("--workdir")
    args = ap.parse_args(argv)
    tb = os.path.join(HERE, "ctrl_tb.sv")
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl_tb")
    os.makedirs(workdir, exist_ok=True)
    total = {"failures": 0, "unknown_outputs": 0}
    runs = []
    try:
        if not args.no_rtl:
            runs.append(run("rtl", [tb, os.path.join(ROOT, "rtl", "ctrl.sv")], ["RTL"], workdir))
        if args.netlist:
            if not os.path.isfile(args.netlist):
                raise BenchError(f"no netlist {args.netlist}: make logic first")
            models = os.path.expandvars(CELL_MODELS)
            if not os.path.isfile(models):
                raise BenchError(f"no cell models {models}")
            runs.append(run("routed", [tb, args.netlist, models], [], workdir))
        if not runs:
            raise BenchError("nothing to run")
    except (BenchError, OSError, subprocess.TimeoutExpired) as e:
        print(f"run_tb: {e}", file=sys.stderr)
        return 1
    for counts in runs:
        for name in total:
            total[name] += counts[name]
    print(f"failures = {total['failures']}")
    print(f"unknown_outputs = {total['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
