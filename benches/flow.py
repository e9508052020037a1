"""OpenROAD flow of the control, then OpenSTA on the routed result at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ihp-sg13g2/masvif_control/base"
DERATED = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def route_violations(text):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    entries = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and entries == 0:
        raise ValueError("the DRC report holds text but no violation entry")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check in the detailed routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise ValueError("no antenna check in the routing log")
    return int(found[-1])


def worst_slack(text):
    """Worst of the setup and hold slack printed by report_worst_slack, ns."""
    values = {}
    for kind in ("max", "min"):
        lines = [line for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
        if len(lines) != 1:
            raise ValueError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
        match = re.fullmatch(rf"worst slack {kind}\s+(-?\d+(\.\d+)?)\s*", lines[0])
        if not match:
            raise ValueError(f"cannot read a slack from {lines[0]!r}")
        values[kind] = float(match.group(1))
    problems = re.findall(r"^Warning: .*(unclocked|unconstrained|no clock).*$", text, re.MULTILINE | re.IGNORECASE)
    if problems:
        raise ValueError("check_setup found unclocked or unconstrained pins")
    return min(values.values())


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}; see {log}")
    return Path(log).read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME must name the OpenROAD flow scripts")
    flow_home = Path(os.environ["FLOW_HOME"])

    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log")
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    drc = route_violations((reports / "5_route_drc.rpt").read_text())
    antenna = antenna_violations((logs / "5_2_route.log").read_text())
    print(f"routing DRC violations {drc}, antenna violations {antenna}")

    slacks = {}
    for corner, liberty in DERATED.items():
        text = run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")], folder / f"sta_{corner}.log", {
            "STA_LIBERTY": str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty),
            "STA_NETLIST": str(results / "6_final.v"),
            "STA_SDC": str(ROOT / "flow" / "control.sdc"),
            "STA_SPEF": str(results / "6_final.spef"),
        })
        slacks[corner] = worst_slack(text)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the flow and STA: {used.ru_utime + used.ru_stime:.0f} s")
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
