#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py    routed tayra_ctrl by the stock ORFS flow
# ---------------------------------------------------------------------------

"""Sign-off command bench of the routed control logic.

Usage: python3 scripts/flow.py [--reports-only]

Runs the stock OpenROAD-flow-scripts Makefile of $FLOW_HOME on
flow/config.mk, from synthesis to the KLayout DRC of the final GDS, with its
work under build/flow, then prints the worst setup and hold slack over the
slow and fast corners and the count of routing, DRC and antenna violations.
--reports-only reads the reports of the last run again without running.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"

PLATFORM = "ihp-sg13g2"
DESIGN = "tayra_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

EARLY_DERATE = 0.95
LATE_DERATE = 1.05

# OpenSTA prints an unconstrained check as a slack of about 1e30.
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def corner_slacks(text: str) -> dict[tuple[str, str], float]:
    """Slack in ns by (corner, check) from 6_corner_slack.rpt."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"corner slack report, line {number}: '{line.strip()}'")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"corner slack report, line {number}: no slack in '{line.strip()}'") from None
        if not abs(slack) < UNCONSTRAINED_NS:
            raise FlowError(f"corner slack report: {fields[0]} {fields[1]} has no constrained path")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"corner slack report: {fields[0]} {fields[1]} given twice")
        slacks[key] = slack
    return slacks


def worst_slack(slacks: dict[tuple[str, str], float], check: str,
                corners: tuple[str, ...] = CORNERS) -> float:
    """Least slack of one check over the corners, every one of which must be present."""
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


def route_violations(text: str) -> tuple[int, int]:
    """Routing and antenna violations left by the detailed router.

    The text is the stage's metrics (5_2_route.json); its plain reports are
    empty when clean, so an empty file could not be told from a lost one.
    """
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets",
                "detailedroute__antenna__violating__pins"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        counts[key] = value
    nets = counts["detailedroute__antenna__violating__nets"]
    if nets == 0 and counts["detailedroute__antenna__violating__pins"] > 0:
        raise FlowError("route metrics count antenna pins on no net")
    return counts["detailedroute__route__drc_errors"], nets


DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


def drc_violations(text: str) -> tuple[int, int]:
    """Items of the KLayout DRC report database (6_drc.lyrdb), as
    (counted, density).

    Density and coverage rules judge a whole chip after its fill, so they are
    returned apart and not counted against the block.
    """
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not a report database: {error}") from None
    categories = database.find("categories")
    if database.tag != "report-database" or categories is None or not categories.findall("category"):
        raise FlowError("DRC report is not a KLayout report database")
    density_rules = {category.findtext("name", "").strip("'")
                     for category in categories.findall("category")
                     if DENSITY.search(category.findtext("description", ""))}
    counted = density = 0
    items = database.find("items")
    for item in [] if items is None else items.findall("item"):
        if item.findtext("category", "").strip().strip("'") in density_rules:
            density += 1
        else:
            counted += 1
    return counted, density


DERATE = re.compile(r"^\s*set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$", re.MULTILINE)


def check_derates(text: str) -> None:
    """The final SDC must still carry the early and late derates."""
    found = {flag: float(value) for flag, value in DERATE.findall(text)}
    for flag, value in (("-early", EARLY_DERATE), ("-late", LATE_DERATE)):
        if flag not in found or abs(found[flag] - value) > 1e-6:
            raise FlowError(f"final SDC has no set_timing_derate {flag} {value}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"no report {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path.read_text()


def figures(work: Path) -> dict[str, float]:
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    check_derates(read(results / "6_1_fill.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    routing, antenna = route_violations(read(logs / "5_2_route.json"))
    drc, density = drc_violations(read(reports / "6_drc.lyrdb"))

    print(f"flow: routing {routing}, DRC {drc}, antenna {antenna}, "
          f"density rules left to the chip fill {density}")
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": routing + drc + antenna,
    }


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(work: Path) -> None:
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME ('{flow_home}')")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               "finish", "drc"]
    log = work / "make.log"
    start = time.time()
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    print(f"flow: make finished in {time.time() - start:.0f} s with exit status {result.returncode}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"ORFS make failed, see {log.relative_to(ROOT)}")


def main(argv: list[str]) -> int:
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "--reports-only"):
        print("usage: flow.py [--reports-only]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 1:
            run_flow(WORK)
        values = figures(WORK)
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
