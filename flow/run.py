#!/usr/bin/env python3
# ==============================================================================
# run.py    ASSIRA logic through the stock flow, and its figures
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "assira_logic"
PLATFORM = "ihp-sg13g2"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_OUTPUTS = ("logs", "objects", "reports", "results", "checks")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_synth_stat(text):
    """Cell count and area of the top module in Yosys's stat report."""
    cells = [line for line in text.splitlines() if line.rstrip().endswith(" cells")]
    areas = [line for line in text.splitlines() if "Chip area for module" in line]
    if len(cells) != 1 or len(areas) != 1:
        raise FlowError("synthesis report has no single cell count and area")
    count = re.fullmatch(r"\s*(\d+)\s+\S+\s+cells\s*", cells[0])
    area = re.fullmatch(r"\s*Chip area for module '\\?" + DESIGN + r"': (\d+(?:\.\d+)?)\s*", areas[0])
    if not count or not area:
        raise FlowError(f"synthesis report line not understood: {(cells[0] if not count else areas[0]).strip()}")
    return int(count.group(1)), float(area.group(1))


DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs: .*"),
    re.compile(r"\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+"),
)


def parse_drc_report(text):
    """Number of markers in the detailed router's DRC report; empty means none."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if pattern.fullmatch(line)), None)
        if kind is None:
            raise FlowError(f"DRC report line not understood: {line.strip()}")
        count += kind == 0
        boxes += kind == 2
    if boxes != count:
        raise FlowError(f"DRC report has {count} violations but {boxes} boxes")
    return count


SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*")
WORST = re.compile(r"worst slack (max|min) (-?\d+\.\d+)\s*")


def split_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"timing run failed: {line.strip()}")
        heading = re.fullmatch(r"== (\w+)\s*", line)
        if heading:
            name = heading.group(1)
            if name in sections:
                raise FlowError(f"timing report repeats section {name}")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    for required in ("checks", "setup", "hold", "worst"):
        if required not in sections:
            raise FlowError(f"timing report has no {required} section")
    return sections


def path_slacks(lines, group):
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise FlowError(f"no {group} paths found")
        if "slack" not in line:
            continue
        match = SLACK.fullmatch(line)
        if not match:
            raise FlowError(f"slack line not understood: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"timing report has no {group} slack")
    return slacks


def parse_sta_report(text):
    """Worst setup and hold slack, in ns, of one corner's timing report."""
    sections = split_sections(text)

    annotated = False
    for line in sections["checks"]:
        if not line.strip():
            continue
        match = re.fullmatch(r"unannotated (\d+)\s*", line)
        if not match:
            raise FlowError(f"timing check: {line.strip()}")
        if int(match.group(1)):
            raise FlowError(f"{match.group(1)} driven nets have no parasitics")
        annotated = True
    if not annotated:
        raise FlowError("timing report does not say that the parasitics are complete")

    worst = {}
    for line in sections["worst"]:
        if not line.strip():
            continue
        match = WORST.fullmatch(line)
        if not match or match.group(1) in worst:
            raise FlowError(f"worst slack line not understood: {line.strip()}")
        worst[match.group(1)] = float(match.group(2))
    if set(worst) != {"max", "min"}:
        raise FlowError("timing report lacks a worst setup or hold slack")

    setup = min(path_slacks(sections["setup"], "setup") + [worst["max"]])
    hold = min(path_slacks(sections["hold"], "hold") + [worst["min"]])
    return setup, hold


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed with status "
                        f"{result.returncode}, see {log}:\n" + "\n".join(tail))


def environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    libraries = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    liberty = {corner: libraries / name for corner, name in CORNERS.items()}
    for path in liberty.values():
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
    return liberty


def main():
    liberty = environment()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    # The flow's ABC hangs with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    cores = min(len(os.sched_getaffinity(0)), 2)
    run(["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={cores}"],
        work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    checks = work / "checks"
    checks.mkdir()
    env.update(LOGIC_ODB=str(results / "6_final.odb"),
               LOGIC_SPEF=str(results / "6_final.spef"),
               LOGIC_SDC_FILE=str(FLOW / "assira_logic.sdc"),
               LOGIC_DRC_REPORT=str(checks / "final_drc.rpt"))
    for name in ("LOGIC_ODB", "LOGIC_SPEF"):
        read_report(env[name])

    run(["openroad", "-exit", "-no_init", "-threads", str(cores), str(FLOW / "drc.tcl")],
        checks / "drc.log", work, env)
    for corner, path in liberty.items():
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
            checks / f"sta_{corner}.log", work, dict(env, LOGIC_LIBERTY=str(path)))

    figures = {"route_violations": parse_drc_report(read_report(checks / "final_drc.rpt"))}
    for corner in liberty:
        setup, hold = parse_sta_report(read_report(checks / f"sta_{corner}.log"))
        figures[f"setup_slack_{corner}_ns"] = f"{setup:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold:.4f}"
    cells, area = parse_synth_stat(read_report(reports / "synth_stat.txt"))
    figures["cells"] = cells
    figures["area_um2"] = f"{area:.1f}"

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
