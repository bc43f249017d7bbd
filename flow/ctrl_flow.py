#!/usr/bin/env python3
"""OpenROAD flow of the mamcp_ctrl sequencer."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))

from mamcp import hdspice  # noqa: E402

DESIGN = "mamcp_ctrl"
PLATFORM = "sky130hd"
TOOLS = ("make", "yosys", "openroad", "sta")
OUTPUTS = ("results", "logs", "reports", "objects", "klayout", "flow.log", "timing.log", "readback.sdc",
           f"{DESIGN}.spice")


class FlowError(RuntimeError):
    pass


def say(message):
    print(f"ctrl_flow: {message}", flush=True)


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def orfs_command(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            *targets]


def check_setup():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")


def run_flow(work, environment):
    """Run the stock flow to its final report, teeing its output to flow.log and naming each stage."""
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(orfs_command(work), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment)
        for line in process.stdout:
            log.write(line)
            if "scripts/synth.sh" in line and "synth.tcl" in line:
                say("stage 1_2_yosys")
            stage = re.match(r"Running \S+\.tcl, stage (\S+)", line)
            if stage:
                say(f"stage {stage.group(1)}")
        status = process.wait()
    if status:
        raise FlowError(f"the flow stopped with status {status}, see {work / 'flow.log'}")


def flow_variables(work, names, environment):
    """Values of the flow's own variables, as its make prints them."""
    output = subprocess.run(orfs_command(work, *(f"print-{name}" for name in names)), capture_output=True,
                            text=True, env=environment)
    if output.returncode:
        raise FlowError(f"make print failed: {output.stderr.strip()}")
    found = {}
    for line in output.stdout.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    if set(found) != set(names) or not all(found.values()):
        raise FlowError(f"cannot read the flow's {' '.join(names)}")
    return found


def slacks(work, environment):
    """Corners and {(corner, 'setup' or 'hold'): ns} from OpenSTA on the routed netlist and its parasitics."""
    variables = flow_variables(work, ["CORNERS"], environment)
    corners = variables["CORNERS"].split()
    variables.update(flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in corners], environment))
    results = stage_folder(work, "results")
    sta_environment = dict(environment, **variables, RESULTS_DIR=str(results), DESIGN_NAME=DESIGN,
                           SDC_READBACK=str(work / "readback.sdc"))
    output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                            capture_output=True, text=True, env=sta_environment)
    (work / "timing.log").write_text(output.stdout + output.stderr)
    if output.returncode:
        raise FlowError(f"OpenSTA stopped with status {output.returncode}, see {work / 'timing.log'}")
    found = {}
    for line in output.stdout.splitlines():
        match = re.fullmatch(r"slack (\S+) (setup|hold) (\S+)", line.strip())
        if match:
            value = float(match.group(3))
            # OpenSTA gives 1e30 where nothing is timed
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"no {match.group(2)} path is timed at the {match.group(1)} corner")
            found[match.group(1), match.group(2)] = value
    expected = {(corner, check) for corner in corners for check in ("setup", "hold")}
    if set(found) != expected:
        raise FlowError(f"OpenSTA gave no slack for {sorted(expected - set(found))}, see {work / 'timing.log'}")
    return corners, found


def derate_percent(sdc):
    """Smallest early or late derate over cells and nets, data and clocks, rise and fall, from write_sdc output."""
    grid = {}
    extra = []
    for line in (line for line in sdc.splitlines() if line.startswith("set_timing_derate")):
        fields = line.split("[")[0].split()
        flags = set(fields[1:-1])
        if "-cell_check" in flags:
            continue
        if not re.fullmatch(r"[0-9.]+", fields[-1]) or len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"cannot read {line!r}")
        side = "early" if "-early" in flags else "late"
        value = float(fields[-1])
        margin = (1 - value if side == "early" else value - 1) * 100
        if "[" in line:
            extra.append(margin)
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in flags] or ["data", "clock"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    grid[side, kind, path, edge] = margin
    every = [grid.get((side, kind, path, edge), 0.0) for side in ("early", "late") for kind in ("cell", "net")
             for path in ("data", "clock") for edge in ("rise", "fall")]
    return min(every + extra)


def route_violations(work):
    """Violations listed in the detailed router's final report, which is empty when there are none."""
    report = stage_folder(work, "reports") / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    count = 0
    for line in report.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"cannot read {line!r} in {report}")
    return count


def core_area(work):
    metrics = stage_folder(work, "logs") / "6_report.json"
    try:
        return float(json.loads(metrics.read_text())["finish__design__core__area"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the core area from {metrics}: {error}")


def main():
    started = time.monotonic()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "ctrl"
    try:
        check_setup()

        # Clear the work folder
        work.mkdir(parents=True, exist_ok=True)
        for name in OUTPUTS:
            target = work / name
            if target.is_dir():
                shutil.rmtree(target)
            elif target.exists():
                target.unlink()
        say(f"running the flow in {work}")

        # Keep KLayout's settings out of the home folder
        environment = dict(os.environ, KLAYOUT_HOME=str(work / "klayout"))
        run_flow(work, environment)
        say(f"flow done in {time.monotonic() - started:.0f} s")

        # Read the figures
        corners, found = slacks(work, environment)
        readback = work / "readback.sdc"
        if not readback.is_file():
            raise FlowError(f"{readback} is missing")
        derate = derate_percent(readback.read_text())
        violations = route_violations(work)
        area = core_area(work)

        # Write the transistor netlist
        routed = stage_folder(work, "results") / "6_final.v"
        parasitics = stage_folder(work, "results") / "6_final.spef"
        text, summary = hdspice.convert(routed.read_text(), hdspice.kit_path().read_text(),
                                        source=f"the routed netlist of {DESIGN}", spef=parasitics.read_text())
        (work / f"{DESIGN}.spice").write_text(text)
        say(f"wrote {work / f'{DESIGN}.spice'}")
        say("cells: " + ", ".join(f"{count} {cell.split('__')[-1]}" for cell, count in summary["cells"].items()))
    except (FlowError, hdspice.NetlistError, OSError) as error:
        say(f"failed: {error}")
        return 1

    # Print the figures
    for check in ("setup", "hold"):
        for corner in corners:
            print(f"{check}_slack_{corner}_ns = {found[corner, check]:.3f}")
        print(f"{check}_slack_ns = {min(found[corner, check] for corner in corners):.3f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {violations}")
    print(f"ctrl_area_um2 = {area:.1f}")
    print(f"ctrl_cells = {summary['instances']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
