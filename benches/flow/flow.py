#!/usr/bin/env python3
"""Flow bench: rx_logic through flow/flow.sh, then the routed block timed one stdcell corner at a time."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
FLOW_SDC = ROOT / "flow" / "rx_logic.sdc"
TIMING_SCRIPT = ROOT / "benches" / "flow" / "timing.tcl"
STAGES = Path("ihp-sg13g2") / "rx_logic" / "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCK_GROUPS = ("clk250", "word_clk")
THREADS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
# The reset port is bounded by a max delay alone, and the word_clk output is the clock itself
UNTIMED_PORTS = {
    "input port missing set_input_delay": {"reset"},
    "output port missing set_output_delay": {"word_clk"},
    "unconstrained endpoint": {"word_clk"},
}
DESIGN_FIGURES = ("cells", "cell_area_um2", "core_area_um2", "die_width_um", "die_height_um", "unpowered_cells")


class BenchError(Exception):
    pass


def parse_checks(text, side, where="report"):
    """Worst slack in ns of a report_checks printout of one side (max or min).

    Each path must name its group and side and end in one slack line whose sign agrees with MET
    or VIOLATED. report_worst_slack's line must follow once and equal the worst path's slack,
    and every clock group must have a path."""
    paths = []
    worst_lines = []
    current = None
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            if current is not None:
                raise BenchError(f"{where}: a path ends without a slack line")
            current = {"group": None, "side": None}
        elif match := re.match(r"^Path Group: (.+?)\s*$", line):
            if current is None or current["group"] is not None:
                raise BenchError(f"{where}: stray line {line!r}")
            current["group"] = match.group(1)
        elif match := re.match(r"^Path Type: (\w+)\s*$", line):
            if current is None or current["side"] is not None:
                raise BenchError(f"{where}: stray line {line!r}")
            current["side"] = match.group(1)
        elif match := SLACK_LINE.match(line):
            if current is None or current["group"] is None or current["side"] is None:
                raise BenchError(f"{where}: slack line outside a path: {line!r}")
            value = float(match.group(1))
            met = match.group(2) == "MET"
            if (met and value < 0) or (not met and value > 0):
                raise BenchError(f"{where}: slack {value} is marked {match.group(2)}")
            if current["side"] != side:
                raise BenchError(f"{where}: a path of type {current['side']} in the {side} report")
            current["slack"] = value
            paths.append(current)
            current = None
        elif match := WORST_LINE.match(line):
            if match.group(1) != side:
                raise BenchError(f"{where}: {line!r} in the {side} report")
            worst_lines.append(float(match.group(2)))
        elif "slack" in line:
            raise BenchError(f"{where}: unreadable slack line {line!r}")

    if current is not None:
        raise BenchError(f"{where}: the last path has no slack line")
    if not paths:
        raise BenchError(f"{where}: no path")
    missing = [group for group in CLOCK_GROUPS if group not in {path["group"] for path in paths}]
    if missing:
        raise BenchError(f"{where}: no path in group {', '.join(missing)}")
    if len(worst_lines) != 1:
        raise BenchError(f"{where}: worst slack printed {len(worst_lines)} times")

    worst = min(path["slack"] for path in paths)
    if abs(worst - worst_lines[0]) > 1e-4:
        raise BenchError(f"{where}: worst path slack {worst} but worst slack {worst_lines[0]}")
    return worst


def parse_check_setup(text):
    """check_setup -verbose's warnings as {kind: names}; anything but UNTIMED_PORTS fails."""
    found = {}
    kind = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+?)\.", line.strip()):
            kind = re.sub(r"\b(port|endpoint|pin|clock|register)s\b", r"\1", match.group(2))
            if kind in found:
                raise BenchError(f"check_setup: {kind} given twice")
            found[kind] = {"count": int(match.group(1)), "names": set()}
        elif line.startswith((" ", "\t")) and kind is not None:
            found[kind]["names"].add(line.strip())
        else:
            raise BenchError(f"check_setup: unreadable line {line!r}")

    for kind, entry in found.items():
        if entry["count"] != len(entry["names"]):
            raise BenchError(f"check_setup: {entry['count']} {kind} announced, {len(entry['names'])} listed")
        unexpected = entry["names"] - UNTIMED_PORTS.get(kind, set())
        if unexpected:
            raise BenchError(f"check_setup: {kind}: {', '.join(sorted(unexpected))}")
    return {kind: entry["names"] for kind, entry in found.items()}


def parse_drc_report(text):
    """Violations listed in a detailed-routing DRC report, each beginning 'violation type:'."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise BenchError(f"DRC report: unreadable line {line!r}")
    return count


def parse_route_log(text):
    """Violations after the router's last iteration, from a completed detailed-routing log."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise BenchError("detailed-routing log: no violation count")
    if "Complete detail routing" not in text:
        raise BenchError("detailed-routing log: routing did not complete")
    return int(counts[-1])


def parse_design(text):
    """Cells, areas and die size from timing.tcl's design.txt, each given once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in DESIGN_FIGURES:
            raise BenchError(f"design summary: unreadable line {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"design summary: {match.group(1)} given twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in DESIGN_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"design summary: no {', '.join(missing)}")
    if figures["cells"] <= 0 or not 0 < figures["cell_area_um2"] < figures["core_area_um2"]:
        raise BenchError("design summary: cell area must lie between 0 and the core area")
    if figures["unpowered_cells"]:
        raise BenchError(f"{figures['unpowered_cells']:.0f} cells have a supply pin left open")
    return figures


def route_violations(flow):
    """Violations after detailed routing, where the DRC report and the router's log agree."""
    drc_count = parse_drc_report(read(flow / "reports" / STAGES / "5_route_drc.rpt"))
    log_count = parse_route_log(read(flow / "logs" / STAGES / "5_2_route.log"))
    if drc_count != log_count:
        raise BenchError(f"the DRC report lists {drc_count} violations but the router's log {log_count}")
    return drc_count


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {done.returncode}); see {log}")


def time_corner(flow, corner, folder):
    """Setup and hold slack at one corner, and the design summary."""
    liberty = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", CORNERS[corner])
    rules = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "rcx_patterns.rules")
    odb = flow / "results" / STAGES / "6_final.odb"
    for path in (liberty, rules, odb, flow / "tspc_delays.tcl"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    out = folder / f"timing_{corner}"
    env = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBERTY=str(liberty), RCX_RULES=str(rules),
               FLOW_ODB=str(odb), FLOW_SDC=str(FLOW_SDC), TSPC_DELAYS=str(flow / "tspc_delays.tcl"),
               TIMING_OUT=str(out))
    out.mkdir(parents=True, exist_ok=True)
    for name in ("check_setup.rpt", "setup.rpt", "hold.rpt", "design.txt"):
        (out / name).unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(TIMING_SCRIPT)],
        out / "timing.log", env)

    parse_check_setup(read(out / "check_setup.rpt"))
    setup = parse_checks(read(out / "setup.rpt"), "max", f"{corner} setup report")
    hold = parse_checks(read(out / "hold.rpt"), "min", f"{corner} hold report")
    return setup, hold, parse_design(read(out / "design.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "flow")),
                        help="run folder")
    parser.add_argument("--flow", help="time this finished flow folder instead of running the flow")
    args = parser.parse_args(argv)

    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    if args.flow:
        flow = Path(args.flow).resolve()
    else:
        flow = folder / "flow"
        start = time.monotonic()
        run(["bash", str(FLOW_SCRIPT), str(flow)], folder / "flow.log",
            dict(os.environ, NUM_CORES=str(THREADS)))
        figures["flow_wall_s"] = f"{time.monotonic() - start:.0f}"

    figures["route_violations"] = route_violations(flow)
    for corner in CORNERS:
        setup, hold, design = time_corner(flow, corner, folder)
        figures[f"setup_slack_{corner}_ns"] = f"{setup:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold:.4f}"
    figures["cells"] = f"{design['cells']:.0f}"
    figures["cell_area_um2"] = f"{design['cell_area_um2']:.1f}"
    figures["utilisation_pct"] = f"{100 * design['cell_area_um2'] / design['core_area_um2']:.1f}"
    figures["die_width_um"] = f"{design['die_width_um']:.2f}"
    figures["die_height_um"] = f"{design['die_height_um']:.2f}"

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
