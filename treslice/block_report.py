import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .tree import ADDER

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "report.tcl"
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "finish"}
CORNERS = ("typ", "slow")
FIGURES = (
    "corner",
    "cells",
    "cell_area_um2",
    "worst_slack_ns",
    "critical_path_delay_ns",
    "clock_period_ns",
    "input_activity",
    "internal_power_w",
    "switching_power_w",
    "leakage_power_w",
    "total_power_w",
)
TREE_FIGURES = ("tree_arrival_ns", "tree_inputs", "tree_input")
# the ripple adder's instances in the planner's netlist
ADDER_PATTERN = f"^{ADDER}[0-9]+$"


class ReportError(Exception):
    pass


def elapsed_seconds(text, name):
    """Seconds of the flow's "Elapsed time: [h:]m:s.ss[h:]min:sec." line."""
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise ReportError(f"{name} has {len(lines)} elapsed-time lines, not one")
    match = re.match(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", lines[0])
    if not match:
        raise ReportError(f"{name}: elapsed time not understood: {lines[0]!r}")
    hours, minutes, seconds = match.groups()
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def step_times(log_dir):
    """(step, stage, seconds) for every step log of the flow, in the flow's order."""
    log_dir = Path(log_dir)
    logs = sorted(path for path in log_dir.glob("*.log") if not path.name.endswith(".tmp.log"))
    if not logs:
        raise ReportError(f"no step logs in {log_dir}")
    steps = []
    for path in logs:
        stage = STAGES.get(path.name[0])
        if stage is None:
            raise ReportError(f"{path.name} belongs to no stage of the flow")
        steps.append((path.stem, stage, elapsed_seconds(path.read_text(errors="replace"), path.name)))
    missing = set(STAGES.values()) - {stage for _, stage, _ in steps}
    if missing:
        raise ReportError(f"no log of the stages {', '.join(sorted(missing))} in {log_dir}")
    return steps


def stage_times(steps):
    totals = {}
    for _, stage, seconds in steps:
        totals[stage] = totals.get(stage, 0.0) + seconds
    return [(stage, totals[stage]) for stage in STAGES.values() if stage in totals]


def route_violations(text):
    """Violations after each iteration of each detailed_route run, as [[count, ...], ...]."""
    runs = []
    iteration = None
    for line in text.splitlines():
        start = re.search(r"DRT-0195\] Start (\d+)(?:st|nd|rd|th) (?:optimization|guides tiles) iteration", line)
        if start:
            number = int(start.group(1))
            if iteration is not None:
                raise ReportError(f"iteration {iteration} ends without a violation count")
            if number == 0:
                runs.append([])
            elif not runs or number != len(runs[-1]):
                raise ReportError(f"iteration {number} out of order in the detailed route log")
            iteration = number
            continue
        count = re.search(r"DRT-0199\]\s+Number of violations = (\d+)\.", line)
        if count:
            if iteration is None:
                raise ReportError("a violation count outside any iteration of the detailed route log")
            runs[-1].append(int(count.group(1)))
            iteration = None
    if iteration is not None:
        raise ReportError(f"iteration {iteration} ends without a violation count")
    if not runs:
        raise ReportError("no detailed route iteration in the log")
    if "DRT-0198] Complete detail routing." not in text:
        raise ReportError("the detailed route log does not complete")
    return runs


def route_totals(text):
    """Wire length in um and via count after the last detailed_route run."""
    final = text.rpartition("DRT-0198] Complete detail routing.")[2]
    length = re.search(r"^Total wire length = (\d+) um\.$", final, re.MULTILINE)
    vias = re.search(r"^Total number of vias = (\d+)\.$", final, re.MULTILINE)
    if not text or not length or not vias:
        raise ReportError("no wire length or via count after the detailed route")
    return int(length.group(1)), int(vias.group(1))


def flow_metrics(path):
    """Core area and the flow's utilisation at the finish stage."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read the metrics {path}: {error}") from None
    figures = {}
    for key, name in (
        ("finish__design__core__area", "core_area_um2"),
        ("finish__design__instance__area__stdcell", "placed_area_um2"),
        ("finish__design__instance__utilization", "utilisation"),
    ):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"{path} has no number for {key}")
        figures[name] = float(value)
    if figures["core_area_um2"] <= 0:
        raise ReportError(f"{path} gives a core area of {figures['core_area_um2']}")
    return figures


def finite(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def sta_figures(text, tree=False):
    """The figure lines that block/report.tcl prints; with `tree`, also the latest arrival at the ripple
    adder's inputs and its path."""
    figures = {"cell_kind": {}, "path_cells": [], "tree_cells": []}
    for line in text.splitlines():
        words = line.split()
        try:
            if words and words[0] == "cell_kind" and len(words) == 4:
                figures["cell_kind"][words[1]] = (int(words[2]), float(words[3]))
            elif words and words[0] == "path_cell" and len(words) == 4:
                figures["path_cells"].append((words[1], words[2], float(words[3])))
            elif words and words[0] in FIGURES and len(words) == 2:
                if words[0] in figures:
                    raise ReportError(f"the timing report gives {words[0]} twice")
                figures[words[0]] = words[1] if words[0] == "corner" else float(words[1])
            elif words and words[0].startswith("tree_"):
                if not tree:
                    raise ReportError(f"the timing report gives {words[0]} for a block without a tree")
                if words[0] == "tree_cell" and len(words) == 4:
                    figures["tree_cells"].append((words[1], words[2], finite(words[3])))
                    continue
                if words[0] in figures:
                    raise ReportError(f"the timing report gives {words[0]} twice")
                if words[0] == "tree_arrival_ns" and len(words) == 2:
                    figures[words[0]] = finite(words[1])
                elif words[0] == "tree_inputs" and len(words) == 2 and int(words[1]) > 0:
                    figures[words[0]] = int(words[1])
                elif words[0] == "tree_input" and len(words) == 3 and words[2] in ("rise", "fall"):
                    figures[words[0]] = (words[1], words[2])
                else:
                    raise ValueError(line)
        except ValueError:
            raise ReportError(f"the timing report line {line!r} is not understood") from None
    missing = [name for name in FIGURES + (TREE_FIGURES if tree else ()) if name not in figures]
    if missing:
        raise ReportError(f"the timing report lacks {', '.join(missing)}")
    if not figures["cell_kind"] or not figures["path_cells"]:
        raise ReportError("the timing report lacks the cell kinds or the critical path")
    if sum(count for count, _ in figures["cell_kind"].values()) != figures["cells"]:
        raise ReportError("the cell kinds do not add up to the cell count")
    if tree and sum(delay for _, _, delay in figures["tree_cells"]) > figures["tree_arrival_ns"] + 1e-3:
        raise ReportError("the cells of the tree's path take longer than its arrival")
    return figures


def run_sta(corner, design, results, sdc, extra_liberty, output, tree=True):
    environment = dict(
        os.environ,
        CORNER=corner,
        DESIGN=design,
        NETLIST=str(results / "6_final.v"),
        SPEF=str(results / "6_final.spef"),
        SDC=str(sdc),
        EXTRA_LIBERTY=" ".join(str(path) for path in extra_liberty),
        ADDER=ADDER_PATTERN if tree else "",
    )
    command = ["sta", "-no_splash", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReportError("sta is not on PATH") from None
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ReportError(f"sta at {corner} exit code {result.returncode}: {tail[0]}")
    return sta_figures(result.stdout, tree)


def run_time(path):
    """Seconds of the whole run from the "[time] STEP: N s (exit 0)" line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the run time {path}: {error.strerror}") from None
    match = re.fullmatch(r"\[time\] \S+: (\d+) s \(exit (\d+)\)\s*", text)
    if not match:
        raise ReportError(f"run time not understood in {path}: {text.strip()!r}")
    if match.group(2) != "0":
        raise ReportError(f"the flow run of {path} ended with exit code {match.group(2)}")
    return int(match.group(1))


def table(header, rows):
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = []
    for row in cells:
        lines.append("  ".join(value.ljust(width) if column == 0 else value.rjust(width)
                               for column, (value, width) in enumerate(zip(row, widths))).rstrip())
    return lines


def render(command, commit, date, title, timing, metrics, violations, wiring, steps, whole_run):
    typical = timing["typ"]
    lines = [
        f"written by {command} on {date} at commit {commit}",
        "",
        title,
        "",
        "cells of the final netlist (6_final.v, without fill)",
    ]
    rows = [(kind, count, f"{area:.3f}") for kind, (count, area) in sorted(typical["cell_kind"].items())]
    rows.append(("total", int(typical["cells"]), f"{typical['cell_area_um2']:.3f}"))
    lines += table(["cell", "count", "area um2"], rows)

    lines += [
        "",
        f"core area {metrics['core_area_um2']:.1f} um2",
        f"utilisation {100 * typical['cell_area_um2'] / metrics['core_area_um2']:.1f} % from the netlist's cells, "
        f"{100 * metrics['utilisation']:.1f} % as the flow reports it at finish "
        f"({metrics['placed_area_um2']:.1f} um2 of placed cells)",
        "",
        "detailed route violations after each iteration",
    ]
    rows = []
    for number, run in enumerate(violations, 1):
        rows += [(number, iteration, count) for iteration, count in enumerate(run)]
    lines += table(["run", "iteration", "violations"], rows)
    lines.append(f"routed wire length {wiring[0]} um, {wiring[1]} vias")

    lines += ["", f"timing against {typical['clock_period_ns']:.2f} ns, port to port"]
    rows = [(timing[corner]["corner"], f"{timing[corner]['worst_slack_ns']:.4f}",
             f"{timing[corner]['critical_path_delay_ns']:.4f}") for corner in CORNERS]
    lines += table(["corner", "worst slack ns", "critical path ns"], rows)

    lines += ["", f"critical path at {typical['corner']}"]
    rows = [(instance, kind, f"{delay:.4f}") for instance, kind, delay in typical["path_cells"]]
    lines += table(["instance", "cell", "delay ns"], rows)

    if "tree_arrival_ns" in typical:
        lines += ["", f"latest arrival at the ripple adder's inputs ({typical['tree_inputs']} inputs "
                      f"not driven by the adder itself)"]
        rows = [(timing[corner]["corner"], f"{timing[corner]['tree_arrival_ns']:.4f}",
                 " ".join(timing[corner]["tree_input"])) for corner in CORNERS]
        lines += table(["corner", "tree arrival ns", "input"], rows)
        lines += ["", f"path to {' '.join(typical['tree_input'])} at {typical['corner']}"]
        rows = [(instance, kind, f"{delay:.4f}") for instance, kind, delay in typical["tree_cells"]]
        lines += table(["instance", "cell", "delay ns"], rows)

    lines += [
        "",
        f"power at {typical['corner']}, every input at activity {typical['input_activity']:g} "
        f"of the {typical['clock_period_ns']:.2f} ns clock",
    ]
    rows = [(name, f"{typical[name + '_power_w'] * 1e6:.3f}") for name in ("internal", "switching", "leakage", "total")]
    lines += table(["power", "uW"], rows)

    lines += ["", "flow time (elapsed, from the step logs)"]
    lines += table(["step", "s"], [(step, f"{seconds:.1f}") for step, _, seconds in steps])
    lines.append("")
    rows = [(stage, f"{seconds:.1f}") for stage, seconds in stage_times(steps)]
    rows.append(("sum of steps", f"{sum(seconds for _, _, seconds in steps):.1f}"))
    rows.append(("whole run", whole_run))
    lines += table(["stage", "s"], rows)
    return "\n".join(lines) + "\n"


def commit_of(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError(f"no commit for {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.block_report")
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--design", default="mult8")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--sdc", default=str(ROOT / "block" / "mult8" / "constraint.sdc"))
    parser.add_argument("--extra-typ", nargs="*", default=[], help="Liberty files added at typ")
    parser.add_argument("--extra-slow", nargs="*", default=[], help="Liberty files added at slow")
    parser.add_argument("--no-tree", action="store_true",
                        help="the block holds no ripple adder of the planner (the kit-only block)")
    parser.add_argument("--title", required=True, help="second line of the report")
    parser.add_argument("--command", required=True, help="the command named on the first line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    work = Path(args.work)
    results = work / "results" / args.platform / args.design / "base"
    logs = work / "logs" / args.platform / args.design / "base"
    extras = {"typ": args.extra_typ, "slow": args.extra_slow}
    try:
        timing = {corner: run_sta(corner, args.design, results, args.sdc, extras[corner], work / f"report_{corner}.txt",
                                  not args.no_tree)
                  for corner in CORNERS}
        route_log = logs / "5_2_route.log"
        try:
            route_text = route_log.read_text(errors="replace")
        except OSError as error:
            raise ReportError(f"cannot read {route_log}: {error.strerror}") from None
        text = render(
            args.command,
            commit_of(ROOT),
            datetime.date.today().isoformat(),
            args.title,
            timing,
            flow_metrics(logs / "6_report.json"),
            route_violations(route_text),
            route_totals(route_text),
            step_times(logs),
            run_time(work / "run_time.txt"),
        )
        Path(args.out).write_text(text)
    except ReportError as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"block_report: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
