import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from durbridge import interface


class FlowError(RuntimeError):
    """A flow report or the interface budget could not be read."""


# INTERFACE BUDGET

def read_budget(path):
    """{name: value} from the interface budget, times in ps and loads in fF."""
    try:
        values = interface.read(path)
    except interface.BudgetError as error:
        raise FlowError(str(error)) from None
    return {name: value / (1e-15 if interface.UNIT.get(name) == "f" else 1e-12) for name, value in values.items()}


# STOCK FLOW

CORNER_LIBERTY = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


def make_command(config, work, threads, *targets):
    """The stock flow's make on the project's configuration, with its threads capped."""
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}",
            f"WORK_HOME={Path(work).resolve()}", f"NUM_CORES={threads}", *targets]


def liberty_files(config, work):
    """Each corner's Liberty files, as the flow's configuration lists them."""
    names = CORNER_LIBERTY.values()
    proc = subprocess.run(make_command(config, work, 1, *(f"print-{name}" for name in names)),
                          cwd=work, capture_output=True, text=True)
    if proc.returncode != 0:
        raise FlowError(f"the flow's make could not list its Liberty files: {proc.stderr.strip()}")
    files = {}
    for corner, name in CORNER_LIBERTY.items():
        lines = [line for line in proc.stdout.splitlines() if line.startswith(f"{name}: ")]
        if len(lines) != 1 or not lines[0].split(":", 1)[1].split():
            raise FlowError(f"the flow lists no {name}")
        files[corner] = lines[0].split(":", 1)[1].split()
        missing = [path for path in files[corner] if not Path(path).is_file()]
        if missing:
            raise FlowError(f"missing Liberty file {missing[0]}")
    return files


def run_sta(script, liberty, netlist, spef, sdc, folder):
    """OpenSTA on a netlist at one corner; its reports go to folder."""
    folder = Path(folder).resolve()
    env = dict(os.environ, STA_LIBERTY=" ".join(str(Path(path).resolve()) for path in liberty),
               STA_NETLIST=str(Path(netlist).resolve()), STA_SPEF=str(Path(spef).resolve()) if spef else "",
               STA_SDC=str(Path(sdc).resolve()), STA_REPORTS=str(folder))
    with open(folder / "sta.log", "w") as log:
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                              cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise FlowError(f"OpenSTA exited with {proc.returncode} (log {folder / 'sta.log'})")


# CONSTRAINTS

def constraint_values(budget, corner):
    """clkrx latency and d window (ps) that the SDC takes at a corner.

    The flow repairs both corners in one session on one SDC, so it takes the
    slow latency and late edge for setup. For hold it takes the fast early
    edge, moved later by the difference of the two latencies, because the fast
    corner's arrival there carries the slow latency.
    """
    if corner in ("slow", "fast"):
        return {
            "clkrx": budget[f"clkrx_{corner}"],
            "d_early": budget[f"d_early_{corner}"],
            "d_late": budget[f"d_late_{corner}"],
        }
    if corner == "flow":
        return {
            "clkrx": budget["clkrx_slow"],
            "d_early": budget["d_early_fast"] + budget["clkrx_slow"] - budget["clkrx_fast"],
            "d_late": budget["d_late_slow"],
        }
    raise FlowError(f"no constraints for corner {corner!r}")


def write_sdc(budget, corner, template, path):
    """The run-time SDC: the corner's budget values ahead of the template."""
    values = constraint_values(budget, corner)
    header = "".join(f"set {name} {value:g}\n" for name, value in values.items())
    Path(path).write_text(header + "\n" + Path(template).read_text())
    return values


# OPENSTA REPORTS

WORST = re.compile(r"^worst slack (max|min) (\S+)$")
POINT = re.compile(r"^(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(\S.*)$")
TOTAL = re.compile(r"^(-?\d+\.\d+)\s+(data arrival time|data required time)$")
SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
CELL_PIN = re.compile(r"^[\^v] (\S+)/\S+ \(\S+\)$")
PORT = re.compile(r"^[\^v] (\S+) \((in|out)\)$")
EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def worst_slack(text, delay):
    """Worst slack (ps) from report_worst_slack -max or -min."""
    found = [WORST.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1 or found[0].group(1) != delay:
        raise FlowError(f"expected one 'worst slack {delay}' line")
    return _number(found[0].group(2), f"worst {delay} slack")


@dataclass
class TimingPath:
    start: str
    end: str
    delay: str                 # max (setup) or min (hold)
    clock: str                 # launching clock
    edge: float                # launching edge
    clock_port: float          # time at the launching clock's port
    arrival: float
    required: float
    slack: float
    cells_after_start: int     # cells between the launching flop and the endpoint

    @property
    def from_clock_port(self):
        """Arrival counted from the launching clock's port edge."""
        return self.arrival - self.clock_port


def timing_paths(text, clock_port="clk2g"):
    """Every path of a report_checks -format full_clock_expanded report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    paths = [_path(block, clock_port) for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise FlowError("the report holds no timing path")
    return paths


def _path(block, clock_port):
    fields = dict(re.findall(r"^(Startpoint|Endpoint|Path Type): (\S+)", block, flags=re.MULTILINE))
    if len(fields) != 3 or fields["Path Type"] not in ("max", "min"):
        raise FlowError("a path lacks its startpoint, endpoint or type")
    start, end, delay = fields["Startpoint"], fields["Endpoint"], fields["Path Type"]

    points, totals, slacks = [], {}, []
    for line in block.splitlines():
        text = line.strip()
        if slack := SLACK.match(text):
            slacks.append((_number(slack.group(1), "slack"), slack.group(2)))
        elif total := TOTAL.match(text):
            totals.setdefault(total.group(2), _number(total.group(1), total.group(2)))
        elif point := POINT.match(text):
            if "data arrival time" not in totals:
                points.append((_number(point.group(2), "time"), point.group(3)))
    if len(slacks) != 1 or len(totals) != 2:
        raise FlowError(f"path to {end}: expected one slack, one arrival and one required time")
    slack, status = slacks[0]
    arrival, required = totals["data arrival time"], totals["data required time"]

    expected = required - arrival if delay == "max" else arrival - required
    if abs(expected - slack) > 0.002 or (status, slack > 0) == ("VIOLATED", True) \
            or (status, slack < 0) == ("MET", True):
        raise FlowError(f"path to {end}: slack {slack} does not follow from its times")

    edges = [(time, EDGE.match(text)) for time, text in points]
    edges = [(time, match.group(1)) for time, match in edges if match]
    if not edges:
        raise FlowError(f"path to {end}: no launching clock edge")
    edge, clock = edges[0]
    ports = [time for time, text in points if (port := PORT.match(text)) and port.groups() == (clock_port, "in")]
    if not ports:
        raise FlowError(f"path to {end}: {clock_port} is not on the launching clock path")

    instances = [match.group(1) if (match := CELL_PIN.match(text)) else None for _, text in points]
    if start not in instances:
        raise FlowError(f"path to {end}: no pin of {start} in the path")
    last = len(instances) - 1 - instances[::-1].index(start)
    after = [name for name in instances[last + 1:] if name is not None]
    return TimingPath(start, end, delay, clock, edge, ports[0], arrival, required, slack,
                      len(dict.fromkeys(after)))


def derate_factor(underated, derated, clock_port="clk2g"):
    """Derate applied to one path: its delay from the clock port, after over before."""
    (before,), (after,) = _single(underated, clock_port), _single(derated, clock_port)
    if (before.start, before.end, before.delay) != (after.start, after.end, after.delay):
        raise FlowError("the derated path is not the one reported before the derate")
    if before.from_clock_port <= 0:
        raise FlowError(f"path to {before.end} has no delay before the derate")
    return after.from_clock_port / before.from_clock_port


def _single(text, clock_port):
    paths = timing_paths(text, clock_port)
    if len(paths) != 1:
        raise FlowError(f"expected one path, found {len(paths)}")
    return paths


CAPACITANCE = re.compile(r"^(Pin|Wire|Total) capacitance: (\d+\.\d+)(?:-(\d+\.\d+))?$")


def net_load(text, net):
    """Largest total capacitance (fF) of a net from report_net: its pins and its wire."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"Net {net}":
        raise FlowError(f"the report is not of net {net}")
    found = {}
    for line in lines:
        if match := CAPACITANCE.match(line):
            kind, low, high = match.groups()
            found[kind] = _number(high or low, f"{kind.lower()} capacitance")
    if len(found) != 3:
        raise FlowError(f"net {net}: pin, wire or total capacitance missing")
    if abs(found["Pin"] + found["Wire"] - found["Total"]) > 0.002:
        raise FlowError(f"net {net}: total capacitance is not pins plus wire")
    return found["Total"]


def cell_count(text):
    found = re.findall(r"^cells (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError("expected one cell count")
    return int(found[0])


# FIGURES

REPORT_FILES = ("worst_max", "worst_min", "underated_max", "derated_max", "underated_min",
                "derated_min", "d_max", "d_min", "clk2g_net", "cells")
DATA_PORTS = {f"d[{bit}]" for bit in range(8)}


def corner_figures(folder):
    """One corner's figures from the report files that flow/sta.tcl writes."""
    text = {}
    for name in REPORT_FILES:
        path = Path(folder) / f"{name}.rpt"
        if not path.is_file():
            raise FlowError(f"OpenSTA wrote no {path}")
        text[name] = path.read_text()

    d_paths = {}
    for delay in ("max", "min"):
        paths = timing_paths(text[f"d_{delay}"])
        if sorted(path.end for path in paths) != sorted(DATA_PORTS) or {p.delay for p in paths} != {delay}:
            raise FlowError(f"the d report does not hold one {delay} path to each of d[7:0]")
        d_paths[delay] = paths

    return {
        "setup": worst_slack(text["worst_max"], "max"),
        "hold": worst_slack(text["worst_min"], "min"),
        "late": derate_factor(text["underated_max"], text["derated_max"]),
        "early": derate_factor(text["underated_min"], text["derated_min"]),
        "d_setup": min(path.slack for path in d_paths["max"]),
        "d_hold": min(path.slack for path in d_paths["min"]),
        "d_arrival_max": max(path.from_clock_port for path in d_paths["max"]),
        "d_arrival_min": min(path.from_clock_port for path in d_paths["min"]),
        "d_cells": max(path.cells_after_start for paths in d_paths.values() for path in paths),
        "clk2g_load": net_load(text["clk2g_net"], "clk2g"),
        "cells": cell_count(text["cells"]),
    }


def figures(corners, violations, load_budget):
    """The bench's printed figures from both corners' figures, in ps and fF."""
    if set(corners) != {"slow", "fast"}:
        raise FlowError("figures need the slow and the fast corner")
    if corners["slow"]["cells"] != corners["fast"]["cells"]:
        raise FlowError("the two corners read different netlists")
    out = {}
    for corner in ("slow", "fast"):
        out[f"setup_slack_{corner}_ps"] = corners[corner]["setup"]
        out[f"hold_slack_{corner}_ps"] = corners[corner]["hold"]
    out["route_violations"] = violations
    out["derate_pct"] = min(min(100 * (figure["late"] - 1), 100 * (1 - figure["early"]))
                            for figure in corners.values())
    for corner in ("slow", "fast"):
        out[f"d_setup_slack_{corner}_ps"] = corners[corner]["d_setup"]
        out[f"d_hold_slack_{corner}_ps"] = corners[corner]["d_hold"]
    for corner in ("slow", "fast"):
        out[f"d_arrival_min_{corner}_ps"] = corners[corner]["d_arrival_min"]
        out[f"d_arrival_max_{corner}_ps"] = corners[corner]["d_arrival_max"]
    load = max(figure["clk2g_load"] for figure in corners.values())
    out["clk2g_load_ff"] = load
    out["clk2g_load_margin_ff"] = load_budget - load
    out["d_cells_after_flop"] = max(figure["d_cells"] for figure in corners.values())
    out["cells"] = corners["slow"]["cells"]
    return {name: value if isinstance(value, int) else round(value, 3) for name, value in out.items()}


# DETAILED ROUTE

def route_violations(log_text, drc_report):
    """Violations left by the detailed router: its last count, checked against its report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    drc_report = Path(drc_report)
    if not drc_report.is_file():
        raise FlowError(f"the detailed router wrote no {drc_report.name}")
    listed = len(re.findall(r"^violation type:", drc_report.read_text(), flags=re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the router counts {counts[-1]} violations and its report lists {listed}")
    return listed


# PIN PLACEMENT
# The slice abuts the block's left edge, where its clk2out and d inputs meet
# these pins.

SLICE_PINS = ("clk2g", *(f"d[{bit}]" for bit in range(8)))

# DEF orientation as a map of a point in the pin's own frame
ORIENTATION = {
    "N": lambda x, y: (x, y),
    "S": lambda x, y: (-x, -y),
    "W": lambda x, y: (-y, x),
    "E": lambda x, y: (y, -x),
    "FN": lambda x, y: (-x, y),
    "FS": lambda x, y: (x, -y),
    "FW": lambda x, y: (y, x),
    "FE": lambda x, y: (-y, -x),
}


@dataclass
class PinPlacement:
    name: str
    box: tuple              # (x0, y0, x1, y1) in um, every shape of the pin
    edge: str               # nearest edge of the die
    edge_distance: float    # um from the left edge to the pin's nearest shape


def _statements(text, what):
    """The tokens of each ';'-terminated statement."""
    statements, current = [], []
    for token in text.split():
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise FlowError(f"{what} ends inside a statement")
    return statements


def _point(tokens, at, what):
    if tokens[at:at + 1] != ["("] or tokens[at + 3:at + 4] != [")"]:
        raise FlowError(f"{what}: expected a point '( x y )'")
    try:
        return int(tokens[at + 1]), int(tokens[at + 2])
    except ValueError:
        raise FlowError(f"{what}: unreadable point {' '.join(tokens[at:at + 4])}") from None


def def_header(text):
    """Database units per um and the die box (DBU) of a DEF."""
    units = re.findall(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", text, flags=re.MULTILINE)
    if len(units) != 1 or not units[0].isdigit() or int(units[0]) <= 0:
        raise FlowError("the DEF gives no single UNITS DISTANCE MICRONS")
    die = re.findall(r"^\s*DIEAREA\s+(.*?);", text, flags=re.MULTILINE)
    if len(die) != 1:
        raise FlowError("the DEF gives no single DIEAREA")
    tokens = die[0].split()
    if len(tokens) != 8:
        raise FlowError("the DIEAREA is not a rectangle given by two corners")
    (x0, y0), (x1, y1) = _point(tokens, 0, "DIEAREA"), _point(tokens, 4, "DIEAREA")
    if x1 <= x0 or y1 <= y0:
        raise FlowError("the DIEAREA has no area")
    return int(units[0]), (x0, y0, x1, y1)


def _pin_shapes(tokens):
    """Every shape of one pin statement, placed, as (x0, y0, x1, y1) in DBU."""
    name = tokens[1].replace("\\", "")
    ports, shapes, placed = [], [], None
    at = 2
    while at < len(tokens):
        if tokens[at] != "+":
            at += 1
            continue
        keyword = tokens[at + 1] if at + 1 < len(tokens) else ""
        if keyword == "PORT":
            if shapes or placed:
                ports.append((shapes, placed))
            shapes, placed = [], None
            at += 2
        elif keyword == "LAYER":
            at += 3
            while at < len(tokens) and tokens[at] in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
                at += 2
            shapes.append((*_point(tokens, at, f"pin {name}"), *_point(tokens, at + 4, f"pin {name}")))
            at += 8
        elif keyword in ("PLACED", "FIXED", "COVER"):
            point = _point(tokens, at + 2, f"pin {name}")
            orientation = tokens[at + 6] if at + 6 < len(tokens) else ""
            if orientation not in ORIENTATION:
                raise FlowError(f"pin {name}: unknown orientation {orientation!r}")
            placed = (point, ORIENTATION[orientation])
            at += 7
        elif keyword in ("POLYGON", "VIA"):
            raise FlowError(f"pin {name} has a {keyword} shape, which is not read")
        else:
            at += 2
    ports.append((shapes, placed))

    boxes = []
    for shapes, placed in ports:
        if not shapes:
            raise FlowError(f"pin {name} has a port without a shape")
        if placed is None:
            raise FlowError(f"pin {name} is not placed")
        (px, py), orient = placed
        for x0, y0, x1, y1 in shapes:
            corners = [orient(x0, y0), orient(x1, y1)]
            xs, ys = [px + x for x, _ in corners], [py + y for _, y in corners]
            boxes.append((min(xs), min(ys), max(xs), max(ys)))
    return name, boxes


def def_pins(text):
    """{pin: tokens of its statement} from the PINS section of a DEF."""
    section = re.search(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS\b", text, flags=re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError("the DEF has no PINS section")
    pins = {}
    for tokens in _statements(section.group(2), "the PINS section"):
        if len(tokens) < 2 or tokens[0] != "-":
            raise FlowError(f"unreadable pin statement: {' '.join(tokens[:6])!r}")
        name = tokens[1].replace("\\", "")
        if name in pins:
            raise FlowError(f"pin {name} is listed twice")
        pins[name] = tokens
    if len(pins) != int(section.group(1)):
        raise FlowError(f"the PINS section counts {section.group(1)} pins and lists {len(pins)}")
    return pins


def slice_pin_placements(text, names=SLICE_PINS):
    """Where the slice-facing pins lie in a routed DEF, in um from the die's corner."""
    units, (left, bottom, right, top) = def_header(text)
    pins = def_pins(text)
    missing = [name for name in names if name not in pins]
    if missing:
        raise FlowError(f"the DEF has no pin {', '.join(missing)}")

    placements = []
    for name in names:
        _, boxes = _pin_shapes(pins[name])
        x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
        x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
        if x0 < left or y0 < bottom or x1 > right or y1 > top:
            raise FlowError(f"pin {name} lies outside the die")
        gaps = {"left": x0 - left, "bottom": y0 - bottom, "right": right - x1, "top": top - y1}
        box = tuple((value - origin) / units for value, origin in
                    ((x0, left), (y0, bottom), (x1, left), (y1, bottom)))
        placements.append(PinPlacement(name, box, min(gaps, key=gaps.get), (x0 - left) / units))
    return placements


def pin_figures(placements):
    """The slice-facing pins' printed figures: the farthest from the left edge, and their count."""
    if not placements:
        raise FlowError("no slice-facing pin was read")
    return {
        "slice_pin_edge_distance_um": round(max(pin.edge_distance for pin in placements), 3),
        "slice_pins": len(placements),
    }
