import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
SUPPLY_V = 1.8
SLACK_SECTIONS = ["setup slow", "hold slow", "setup fast", "hold fast"]
SECTIONS = ["checks", *SLACK_SECTIONS, "area", "power typical"]
KIT_DRC = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


# reports

def route_violations(log):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log.split("DRT-0199")[-1]:
        raise FlowError("route log: detailed routing did not complete after its last count")
    return int(counts[-1])


def drc_items(lyrdb):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"drc report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("drc report: no item list")
    return len(items.findall("item"))


def split_sections(report):
    sections = {}
    name = None
    for line in report.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise FlowError(f"figures report: section {name} twice")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise FlowError(f"figures report: {line!r} before the first section")
        else:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"figures report: missing {', '.join(missing)}")
    return sections


def worst_slack(lines, where):
    slacks = []
    for line in lines:
        if not line.strip() or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        match = re.fullmatch(r"(\S.*?)\s+(\S+)", line.strip())
        if not match:
            raise FlowError(f"{where}: unread line {line!r}")
        slacks.append(number(match.group(2), where))
    if not slacks:
        raise FlowError(f"{where}: no path group")
    return min(slacks)


def design_area(lines):
    text = " ".join(lines).strip()
    match = re.fullmatch(r"Design area (\S+) um\^2 \S+% utilization\.", text)
    if not match:
        raise FlowError(f"area: unread {text!r}")
    return number(match.group(1), "area")


def total_power(lines):
    if not any(line.split()[:2] == ["Group", "Internal"] for line in lines if line.strip()):
        raise FlowError("power: no table")
    totals = [line.split() for line in lines if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) != 6:
        raise FlowError("power: no single total line")
    return number(totals[0][4], "power")


def figures(report):
    sections = split_sections(report)
    warnings = [line for line in sections["checks"] if line.strip()]
    if warnings:
        raise FlowError("constraints: " + "; ".join(warnings))
    result = {}
    for name in SLACK_SECTIONS:
        check, corner = name.split()
        result[f"{check}_slack_{corner}_ns"] = worst_slack(sections[name], name)
    result["cell_area_um2"] = design_area(sections["area"])
    power_w = total_power(sections["power typical"])
    result["idle_power_uw"] = power_w * 1e6
    result["idle_current_ua"] = power_w / SUPPLY_V * 1e6
    return result


# tools

def run(command, log, env=None):
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with {code}, {log}:\n" + "\n".join(tail))


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"

    # a stale work folder would let make skip stages
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / "sky130hd" / "lna_ctrl" / "base"

    # rtl to gds
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=1"], work / "make.log")

    # kit drc deck on the final gds
    run(["klayout", "-b", "-r", str(pdk_root / KIT_DRC), "-rd", f"input={results / '6_final.gds'}",
         "-rd", f"report={work / 'drc.lyrdb'}", "-rd", "feol=1", "-rd", "beol=1",
         "-rd", "offgrid=1", "-rd", "thr=1"], work / "drc.log")

    # timing, area and power
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_REPORT=str(work / "figures.rpt"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")],
        work / "report.log", env)

    route_log = work / "logs" / "sky130hd" / "lna_ctrl" / "base" / "5_2_route.log"
    result = {
        "route_violations": route_violations(route_log.read_text()),
        "drc_violations": drc_items((work / "drc.lyrdb").read_text()),
    }
    result.update(figures((work / "figures.rpt").read_text()))
    return result


if __name__ == "__main__":
    try:
        values = main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
