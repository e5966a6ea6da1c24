#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py    block testbenches at the crossed corners
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
AREA = BUILD / "crossings"
BLOCK_BENCHES = ROOT / "benches" / "blocks"
MOST_RUNS = 2


class CrossingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    passives: str
    temp: int
    vdda: float
    vddl: float
    blocks: tuple


BLOCKS = ("tayra_bias", "tayra_bjt", "tayra_capbank", "tayra_switches",
          "tayra_comparator", "tayra_ls")
SWITCHING = ("tayra_switches", "tayra_comparator", "tayra_ls")

# temperature, VDDA and VDDL of each end of the range
COLD = (-20, 2.2, 1.08)
ROOM = (27, 3.0, 1.2)
HOT = (85, 3.6, 1.32)


def supply_label(volts):
    return "v" + f"{volts:.1f}".replace(".", "v")


def crossing(mos, passives, end, blocks):
    temp, vdda, vddl = end
    sign = "m" if temp < 0 else "p"
    name = f"{mos}_{passives}_{sign}{abs(temp)}c_{supply_label(vdda)[1:]}"
    return Crossing(name, mos, passives, temp, vdda, vddl, blocks)


CROSSINGS = (
    crossing("ss", "wcs", HOT, BLOCKS),
    crossing("ff", "bcs", COLD, BLOCKS),
    crossing("tt", "wcs", ROOM, BLOCKS),
    crossing("tt", "wcs", COLD, BLOCKS),
    crossing("tt", "wcs", HOT, BLOCKS),
    crossing("tt", "bcs", ROOM, BLOCKS),
    crossing("tt", "bcs", COLD, BLOCKS),
    crossing("tt", "bcs", HOT, BLOCKS),
    crossing("sf", "typ", ROOM, SWITCHING),
    crossing("sf", "typ", COLD, SWITCHING),
    crossing("sf", "typ", HOT, SWITCHING),
    crossing("fs", "typ", ROOM, SWITCHING),
    crossing("fs", "typ", COLD, SWITCHING),
    crossing("fs", "typ", HOT, SWITCHING),
)

# whole sensor at the two crossings of process against temperature and supply
CONVERSIONS = (
    ("slow", CROSSINGS[0]),
    ("fast", CROSSINGS[1]),
)

# V_BE1 at 100 nA for the comparator input, from the comparator's own
# testbenches, used only where tayra_bjt has no figure at the crossing
VBE_FALLBACK = {
    ("typ", -20): 0.6755, ("typ", 27): 0.6045, ("typ", 85): 0.5134,
    ("wcs", -20): 0.72, ("wcs", 85): 0.5198,
    ("bcs", -20): 0.6729, ("bcs", 85): 0.5095,
}


# ---------------------------------------------------------------------------
# Benches and their edits
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    figure: str
    low: float = None
    high: float = None
    source: str = ""

    def judge(self, value):
        if self.low is not None and value < self.low:
            return f"{self.figure} = {value:g} below {self.low:g}"
        if self.high is not None and value > self.high:
            return f"{self.figure} = {value:g} above {self.high:g}"
        return ""


@dataclass
class Bench:
    block: str
    name: str
    figures: tuple
    limits: tuple = ()
    suffix: str = ""

    @property
    def path(self):
        return BLOCK_BENCHES / f"{self.name}.sp"


def replace_once(text, pattern, replacement, bench, what):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise CrossingError(f"{bench}: {what} found {count} times, expected once")
    return result


def common_edits(text, bench, corner):
    text = replace_once(text, r"^\.include \.\./\.\./kit/(tt|ss|ff)\.spice$",
                        f".include ../../kit/{corner.name}.spice", bench, "the kit header")
    text, count = re.subn(r"\.\./\.\./xschem/", "../../../xschem/", text)
    if count == 0:
        raise CrossingError(f"{bench}: includes no leaf cell netlist")

    # every log ends with the cost of the run
    closing = [m.start() for m in re.finditer(r"^\.endc\b", text, flags=re.M)]
    if len(closing) != 1:
        raise CrossingError(f"{bench}: {len(closing)} control blocks, expected one")
    return text[:closing[0]] + "  rusage all\n" + text[closing[0]:]


def edit_bias(text, corner, inputs):
    bench = "tayra_bias_tran_tb"
    text = replace_once(text, r"^(\s*foreach tc) -20 27 85$", rf"\g<1> {corner.temp}", bench,
                        "the temperature loop")
    return replace_once(text, r"^\.param vdd = 3\.0$", f".param vdd = {corner.vdda}", bench,
                        "the supply")


def edit_bjt(text, corner, inputs):
    bench = "tayra_bjt_dc_tb"
    text = replace_once(text, r"^(\s*foreach tc) -20 27 85$", rf"\g<1> {corner.temp}", bench,
                        "the temperature loop")
    return replace_once(text, r"^\.param vdd = 3\.0$", f".param vdd = {corner.vdda}", bench,
                        "the supply")


def edit_capbank(text, corner, inputs):
    bench = "tayra_capbank_ramp_tb"
    text = replace_once(text, r"^\.temp 27$", f".temp {corner.temp}", bench, "the temperature")
    return replace_once(text, r"^\.param vdd = 3\.0$", f".param vdd = {corner.vdda}", bench,
                        "the supply")


def edit_switches(text, corner, inputs):
    bench = "tayra_switches_sequence_tb"
    text = replace_once(text, r"^\.temp 27$", f".temp {corner.temp}", bench, "the temperature")
    return replace_once(text, r"^\.param vdd = 3\.0$", f".param vdd = {corner.vdda}", bench,
                        "the supply")


def edit_comparator(text, corner, inputs):
    bench = "tayra_comparator_delay_tb"
    label = supply_label(corner.vdda)
    text = replace_once(text, r"^\.temp 27$", f".temp {corner.temp}", bench, "the temperature")
    text = replace_once(text, r"^\.param vbe=0\.60$", f".param vbe={inputs['vbe']:.4f}", bench,
                        "the V_BE1 level")
    text = replace_once(text, r"^(VDDL\s+LOGIC\s+0\s+)1\.2$", rf"\g<1>{corner.vddl}", bench,
                        "VDDL")
    text = replace_once(text, r"^(\s*set labels = \() v2v2 v3v6 \)$", rf"\1 {label} )", bench,
                        "the supply labels")
    return replace_once(text, r"^(\s*foreach vdda) 2\.2 3\.6$", rf"\1 {corner.vdda}", bench,
                        "the supply loop")


def edit_ls(text, corner, inputs):
    bench = "tayra_ls_delay_tb"
    text = replace_once(text, r"^\.temp 27$", f".temp {corner.temp}", bench, "the temperature")
    return replace_once(text, r"^\.param vdda=3\.0 vddl=1\.2$",
                        f".param vdda={corner.vdda} vddl={corner.vddl}", bench, "the supplies")


# Limits are the project's rules for these figures: the specification's
# start-up row, the start-up bench's band, R6 for the DEM switches, F2 and F3
# for the switching, and the delay budget of the comparator.
BENCHES = {
    "tayra_bias": (Bench(
        "tayra_bias", "tayra_bias_tran_tb",
        ("ibias_na", "settle_us", "compliance_pct", "supply_pct_per_v", "istartup_na",
         "icell_na", "ipowerdown_na"),
        (Limit("settle_us", high=50, source="specification, start-up row"),
         Limit("ibias_na", low=60, high=170, source="band of the startup bench (R8)"),
         Limit("istartup_na", high=1, source="start-up branch off (R8)"))), edit_bias),
    "tayra_bjt": (Bench(
        "tayra_bjt", "tayra_bjt_dc_tb",
        ("vbe1_v", "dvbe_mv", "is_na", "is_at_0v8_na", "keepalive_na", "force_drop_uv",
         "q2_drop_uv", "mirror_vov_v"),
        (Limit("force_drop_uv", high=20, source="DEM switch drop (R6)"),
         Limit("q2_drop_uv", high=20, source="DEM switch drop (R6)"))), edit_bjt),
    "tayra_capbank": (Bench(
        "tayra_capbank", "tayra_capbank_ramp_tb",
        ("c1_eff_pf", "c2_eff_pf", "alpha_eff", "offset_c1_mv", "offset_c2_mv",
         "residue_c2_8us_uv", "residue_c2_16us_uv")), edit_capbank),
    "tayra_switches": (Bench(
        "tayra_switches", "tayra_switches_sequence_tb",
        ("is_break_enter_mv", "is_break_leave_mv", "vbe2_dip_sample_mv", "vbe2_dip_reset_mv",
         "vbe2_below_phi2_mv", "points_conversion"),
        (Limit("is_break_enter_mv", high=200, source="IS within 0.2 V of V_BE1 (F2, V1)"),
         Limit("is_break_leave_mv", high=200, source="IS within 0.2 V of V_BE1 (F2, V1)"),
         Limit("vbe2_dip_sample_mv", high=10, source="V_BE2 dip (F3)"),
         Limit("vbe2_dip_reset_mv", high=10, source="V_BE2 dip (F3)"),
         Limit("vbe2_below_phi2_mv", high=10, source="V_BE2 dip (F3)"))), edit_switches),
    "tayra_comparator": (Bench(
        "tayra_comparator", "tayra_comparator_delay_tb",
        ("delay_c2_chop0_ns", "delay_c2_chop1_ns", "delay_c1_chop0_ns", "delay_c1_chop1_ns",
         "output_edges"),
        (Limit("delay_c2_chop0_ns", low=0, high=1000, source="comparator delay budget"),
         Limit("delay_c2_chop1_ns", low=0, high=1000, source="comparator delay budget"),
         Limit("delay_c1_chop0_ns", low=0, source="an edge after its crossing"),
         Limit("delay_c1_chop1_ns", low=0, source="an edge after its crossing"),
         Limit("output_edges", low=7, high=7, source="one clean edge a crossing")),
        suffix=r"_v\dv\d$"), edit_comparator),
    "tayra_ls": (Bench(
        "tayra_ls", "tayra_ls_delay_tb",
        ("delay_out_rise_ns", "delay_out_fall_ns", "delay_outb_fall_ns", "delay_outb_rise_ns",
         "overlap_in_rise_ns", "overlap_in_fall_ns", "static_vdda_in_high_pa",
         "static_vdda_in_low_pa")), edit_ls),
}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    bench: Bench
    corner: Crossing
    folder: Path = None
    figures: dict = field(default_factory=dict)
    cpu: float = 0.0
    points: int = 0
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def verdict(self):
        return "fail" if self.failures else "pass"


FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
STOPS = (re.compile(r"timestep too small", re.I), re.compile(r"simulation interrupted", re.I),
         re.compile(r"^\s*error\b.*", re.I | re.M))


def read_figures(log_text, suffix=""):
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = re.sub(suffix, "", match.group(1)) if suffix else match.group(1)
        try:
            figures[name] = float(match.group(2))
        except ValueError:
            figures[name] = float("nan")
    return figures


def run_ngspice(deck, folder, log):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def judge_log(run, code, log_text):
    if code != 0:
        run.failures.append(f"ngspice exit {code}")
    for pattern in STOPS:
        match = pattern.search(log_text)
        if match:
            line = log_text[match.start():].splitlines()[0].strip()[:120]
            if line not in run.failures:
                run.failures.append(line)
    points = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", log_text, flags=re.M)
    run.points = int(points[-1]) if points else 0
    if "Transient op" in log_text:
        run.notes.append("operating point fell back to a transient one")


def judge_figures(run):
    for name in run.bench.figures:
        if name not in run.figures:
            run.failures.append(f"no figure {name}")
        elif not math.isfinite(run.figures[name]):
            run.failures.append(f"{name} is not a number")
    for limit in run.bench.limits:
        value = run.figures.get(limit.figure)
        if value is not None and math.isfinite(value):
            missed = limit.judge(value)
            if missed:
                run.failures.append(f"{missed} ({limit.source})")


def block_run(run, inputs):
    run.folder = AREA / run.corner.name / run.bench.name
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(BUILD / "kit" / ".spiceinit", run.folder / ".spiceinit")

    # a bench that cannot be set to the crossing is a failed run
    edit = BENCHES[run.bench.block][1]
    try:
        if inputs is None:
            raise CrossingError("no V_BE1 level for the comparator input; "
                                "run tayra_bjt at this crossing as well")
        text = edit(common_edits(run.bench.path.read_text(), run.bench.name, run.corner),
                    run.corner, inputs)
    except (CrossingError, OSError) as error:
        run.failures.append(str(error))
        return run
    deck = f"{run.bench.name}.sp"
    (run.folder / deck).write_text(text)

    code, run.cpu = run_ngspice(deck, run.folder, "run.log")
    log_text = (run.folder / "run.log").read_text(errors="replace")
    run.figures = read_figures(log_text, run.bench.suffix)
    judge_log(run, code, log_text)
    judge_figures(run)
    return run


def comparator_inputs(corner, runs):
    for run in runs:
        if (run.corner == corner and run.bench.block == "tayra_bjt" and not run.failures
                and "vbe1_v" in run.figures):
            return {"vbe": run.figures["vbe1_v"], "vbe_from": "tayra_bjt at this crossing"}
    key = (corner.passives, corner.temp)
    if key not in VBE_FALLBACK:
        return None
    return {"vbe": VBE_FALLBACK[key], "vbe_from": "comparator testbench level"}


# ---------------------------------------------------------------------------
# Whole sensor
# ---------------------------------------------------------------------------

def conversion_run(signoff_corner, corner):
    bench = Bench("tayra_analog", "conversion",
                  ("word_error_counts", "pair2_duty", "reading_c", "pair2_t_vbe_us",
                   "pair2_t_dvbe_us", "is_stray_mv", "vbe2_dip_mv", "bias_kick_mv",
                   "vbe2_settle_uv"),
                  (Limit("word_error_counts", high=2.5, source="conversion row"),
                   Limit("is_stray_mv", high=200, source="row is_stray"),
                   Limit("vbe2_dip_mv", high=10, source="row vbe2_dip"),
                   Limit("bias_kick_mv", high=1, source="row bias_kick"),
                   Limit("vbe2_settle_uv", high=20, source="row vbe2_settle")))
    run = Run(bench, corner)
    run.folder = AREA / "conversion" / corner.name
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "signoff/tayra.toml", "conversion", "--corner", signoff_corner,
               "--at", f"temp={corner.temp}", "--at", f"vdd={corner.vdda}",
               "--at", f"vddl={corner.vddl}", "--schematic", "-j", "1",
               "--out", str(run.folder)]
    with open(AREA / "conversion" / f"{corner.name}.log", "w") as output:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=output,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            run.failures.append(f"signoff sim did not start: {error}")
            return run
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    run.cpu = usage.ru_utime + usage.ru_stime

    logs = sorted(run.folder.glob("spec/conversion/*/run.log"))
    if not logs:
        run.failures.append(f"signoff sim exit {code}, no run log")
        return run
    log_text = logs[0].read_text(errors="replace")
    judge_log(run, 0, log_text)
    if code != 0:
        run.notes.append(f"signoff sim exit {code}")
    post = logs[0].with_name("post.log")
    post_text = post.read_text(errors="replace") if post.exists() else ""
    run.figures = read_figures(log_text + "\n" + post_text)

    # the deck's own header shows the models and that the overrides took effect
    deck = logs[0].with_name("run.sp").read_text(errors="replace")
    models = [f"cornerMOShv.lib mos_{corner.mos}", f"cornerRES.lib res_{corner.passives}",
              f"cornerCAP.lib cap_{corner.passives}", f"cornerHBT.lib hbt_{corner.passives}"]
    for line in models:
        if not re.search(rf"^\.lib \S*{re.escape(line)}$", deck, flags=re.M):
            run.failures.append(f"deck lacks '{line}'")
    for line in (f".temp {corner.temp}", f".param vdd={corner.vdda}",
                 f".param vddl={corner.vddl}"):
        if not re.search(rf"^{re.escape(line)}(\.0)?$", deck, flags=re.M):
            run.failures.append(f"deck lacks '{line}'")

    # the crossings record the schematic, also once a layout exists
    values = run.folder / "spec" / "values.csv"
    rows = csv.DictReader(values.read_text().splitlines()) if values.exists() else []
    netlists = {row.get("netlist", "") for row in rows}
    if netlists != {"schematic"}:
        run.failures.append(f"netlists {', '.join(sorted(netlists)) or 'not reported'}, "
                            "not the schematic")
    judge_figures(run)
    return run


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def figure_text(value):
    return f"{value:.6g}" if math.isfinite(value) else "nan"


def write_tables(runs):
    names = []
    for run in runs:
        for name in list(run.bench.figures) + sorted(run.figures):
            if name not in names and name != "temp_c":
                names.append(name)

    with open(AREA / "crossings.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["block", "bench", "crossing", "mos", "passives", "temp_c", "vdda_v",
                         "vddl_v", "cpu_s", "accepted_points_last_run", "result", "remarks"]
                        + names)
        for run in runs:
            corner = run.corner
            writer.writerow([run.bench.block, run.bench.name, corner.name, corner.mos,
                             corner.passives, corner.temp, corner.vdda, corner.vddl,
                             f"{run.cpu:.1f}", run.points, run.verdict,
                             "; ".join(run.failures + run.notes)]
                            + [figure_text(run.figures[name]) if name in run.figures else ""
                               for name in names])

    lines = []
    for bench_name in dict.fromkeys(run.bench.name for run in runs):
        group = [run for run in runs if run.bench.name == bench_name]
        columns = list(group[0].bench.figures)
        head = ["crossing", "cpu_s", "result"] + columns
        rows = [[run.corner.name, f"{run.cpu:.1f}", run.verdict]
                + [figure_text(run.figures[name]) if name in run.figures else "-"
                   for name in columns] for run in group]
        widths = [max(len(row[i]) for row in rows + [head]) for i in range(len(head))]
        lines.append(f"{group[0].bench.block}, {bench_name}")
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(head, widths)))
        lines.extend("  ".join(cell.ljust(width) for cell, width in zip(row, widths))
                     for row in rows)
        for run in group:
            for reason in run.failures + run.notes:
                lines.append(f"  {run.corner.name}: {reason}")
        lines.append("")
    total = sum(run.cpu for run in runs)
    failed = sum(1 for run in runs if run.failures)
    lines.append(f"{len(runs)} runs, {failed} failed, {total:.0f} s of CPU")
    (AREA / "crossings.txt").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def choose(given, known, what):
    if given is None:
        return list(known)
    chosen = [item.strip() for item in given.split(",") if item.strip()]
    unknown = [item for item in chosen if item not in known]
    if unknown or not chosen:
        raise CrossingError(f"unknown {what} {', '.join(unknown) or '(none given)'}; "
                            f"choose from {', '.join(known)}")
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Block testbenches at the crossed corners.")
    parser.add_argument("--crossing", help="crossings to run, with commas between them")
    parser.add_argument("--block", help="blocks to run, with commas between them, "
                        "'conversion' for the whole sensor")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_RUNS,
                        help=f"ngspice runs at once, 1 or {MOST_RUNS}")
    parser.add_argument("--list", action="store_true", help="print the crossings and stop")
    arguments = parser.parse_args()

    try:
        if not 1 <= arguments.jobs <= MOST_RUNS:
            raise CrossingError(f"-j {arguments.jobs}: at most {MOST_RUNS} runs at once, "
                                "since the cores are shared")
        names = {corner.name: corner for corner in CROSSINGS}
        chosen = choose(arguments.crossing, names, "crossing")
        blocks = choose(arguments.block, BLOCKS + ("conversion",), "block")
        if arguments.list:
            for corner in CROSSINGS:
                print(f"{corner.name:18} {corner.mos} {corner.passives} {corner.temp:4} C "
                      f"{corner.vdda} V  vddl {corner.vddl} V  {' '.join(corner.blocks)}")
            return 0

        if not os.environ.get("PDK_ROOT"):
            raise CrossingError("PDK_ROOT is not set")
        needed = [BUILD / "kit" / ".spiceinit"] + [BUILD / "xschem" / f"{cell}.spice"
                                                   for cell in BLOCKS]
        missing = [str(path.relative_to(ROOT)) for path in needed if not path.exists()]
        if missing:
            raise CrossingError(f"missing {', '.join(missing)}; run make netlists kit")

        corners = [names[name] for name in chosen]
        (AREA / "kit").mkdir(parents=True, exist_ok=True)
        for corner in corners:
            header = subprocess.run(["sh", str(ROOT / "scripts" / "kit_header.sh"), corner.mos,
                                     corner.passives], capture_output=True, text=True)
            if header.returncode != 0:
                raise CrossingError(header.stderr.strip())
            (AREA / "kit" / f"{corner.name}.spice").write_text(header.stdout)

        runs = [Run(BENCHES[block][0], corner) for corner in corners for block in blocks
                if block in corner.blocks]
        wanted = [(signoff_corner, corner) for signoff_corner, corner in CONVERSIONS
                  if corner.name in chosen and "conversion" in blocks]
        if not runs and not wanted:
            raise CrossingError("no block of the choice runs at the chosen crossings")

        # the comparator input sits at V_BE1 of tayra_bjt, so it runs last
        first = [run for run in runs if run.bench.block != "tayra_comparator"]
        last = [run for run in runs if run.bench.block == "tayra_comparator"]
        lock = threading.Lock()

        def start(run, inputs):
            block_run(run, inputs)
            with lock:
                print(f"{run.corner.name:18} {run.bench.name:28} {run.cpu:7.1f} s  "
                      f"{run.verdict}", flush=True)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(start, first, [{}] * len(first)))
        levels = [comparator_inputs(run.corner, first) for run in last]
        for run, inputs in zip(last, levels):
            if inputs:
                run.notes.append(f"V_BE1 {inputs['vbe']:.4f} V from {inputs['vbe_from']}")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(start, last, levels))

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            conversions = list(pool.map(conversion_run, *zip(*wanted))) if wanted else []
        for run in conversions:
            print(f"{run.corner.name:18} {'conversion':28} {run.cpu:7.1f} s  {run.verdict}",
                  flush=True)

        order = {block: index for index, block in enumerate(BLOCKS)}
        runs.sort(key=lambda run: order[run.bench.block])
        print(write_tables(runs + conversions))
        return 1 if any(run.failures for run in runs + conversions) else 0

    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
