import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sequencer"
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns|antenna_nets) = (\S+)$")


class FlowError(Exception):
    pass


def stage_dir(kind):
    return WORK / kind / PLATFORM / "sequencer" / "base"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_flow(flow_home, cores):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_dir(kind), ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # yosys-abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "sequencer_flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (make exit {result.returncode}), see {WORK / 'sequencer_flow.log'}")


def parse_corner(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unparsed figure line: {line!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} = {value} is not a timed result")
        figures[name] = number
    missing = {"setup_slack_ns", "hold_slack_ns", "antenna_nets"} - figures.keys()
    if missing:
        raise FlowError(f"no {', '.join(sorted(missing))} in the timing session")
    return figures


def measure_corner(corner, library):
    env = dict(os.environ, SEQUENCER_LIB=str(library), SEQUENCER_RESULTS=str(stage_dir("results")),
               SEQUENCER_SDC=str(DESIGN / "constraint.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "measure.tcl")],
                            capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (WORK / f"sequencer_timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing session failed (exit {result.returncode})")
    return parse_corner(result.stdout)


def last_count(path, pattern):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    counts = re.findall(pattern, path.read_text())
    if not counts:
        raise FlowError(f"no line matching {pattern!r} in {path}")
    return int(counts[-1])


def route_violations():
    # the router writes an empty report when it ends clean
    report = stage_dir("reports") / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    logged = last_count(stage_dir("logs") / "5_2_route.log", r"Number of violations = (\d+)\.")
    if listed != logged:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations and the route log {logged}")
    return listed


def flow_antenna_nets():
    if not (stage_dir("reports") / "drt_antennas.log").is_file():
        raise FlowError("missing drt_antennas.log")
    return last_count(stage_dir("logs") / "5_2_route.log", r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def main():
    try:
        flow_home = environment("FLOW_HOME")
        libraries = Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
        run_flow(flow_home, cores)

        slack = {}
        antenna = {flow_antenna_nets()}
        for corner, library in CORNERS.items():
            if not (libraries / library).is_file():
                raise FlowError(f"missing {libraries / library}")
            figures = measure_corner(corner, libraries / library)
            slack[corner] = min(figures["setup_slack_ns"], figures["hold_slack_ns"])
            antenna.add(int(figures["antenna_nets"]))
        if len(antenna) != 1:
            raise FlowError(f"antenna counts disagree between the flow and the final database: {sorted(antenna)}")
        violations = route_violations() + antenna.pop()
    except (FlowError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
