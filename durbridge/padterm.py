import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import detector, lane, measure, netlist, progress, spice
from durbridge.codes import CodeError, levels as code_levels, sources as code_sources

ROOT = lane.ROOT
SLICE = "spice/txslice.sp"
UI = lane.UI
PERIOD = 2 * UI
CLK2_PERIOD = 8 * UI
CLOCK_START = 100e-12             # first edge of the lane's bench clocks

# pattern name -> byte on d0..d7, d0 first on the line
PATTERNS = {"1010": 0x55, "0101": 0xAA}

CLOCKS = ["clk8p", "clk8n", "clk4p", "clk4n", "clk2p", "clk2n"]
DATA = [f"d{i}" for i in range(8)]
BENCH_NETS = {*CLOCKS, *DATA, "iref", "vdd"}
OUTPUTS = {"clk2out", "decision", "txp", "txn"}
# detector controls, held low, as the detector is not run here
IDLE = {"swap": 0, "strobe": 0}

# node -> (saved vectors, sign on 1010); the sign is +1 where the node is high in the even
# UI, which is the UI in which the final muxes pass their first input. In that UI the pre
# mux passes an even bit, the main mux an odd bit one UI late and the post mux an even bit
# two UI late, so the pads, which follow the main tap, are low in it on 1010. The clock
# keeps its sign on both patterns.
PROBES = {
    "ck8": (["v(xslice.ck8)"], 1),
    "dpre": (["v(xslice.dpre)"], 1),
    "dmain": (["v(xslice.dmain)"], -1),
    "dpost": (["v(xslice.dpost)"], 1),
    "pad": (["v(txp)", "v(txn)"], -1),
}
CLOCK_PROBES = {"ck8"}
FIGURE_NODES = ["ck8", "dpre", "dmain", "dpost"]
SOURCE = "v(clk8p_src)"


# The operating point is reached as the lane reaches its own.
WARM_START = lane.WARM_START
FROM_NODESETS = lane.FROM_NODESETS
TRAN_OPTIONS = "klu"


class PadTermError(RuntimeError):
    """The pad term could not be built or measured."""


# At tt the pad's mismatch held within 0.1 ps from 0.75 ns after the start and from 0.8 ns
# after the switch of d. With doubled wire loads at ss_hot the first bit reaches the pads at
# up to 1.01 ns and the period after it is still 0.6 ps off, so the 1010 window opens at
# 1.25 ns, which leaves the switch where it was.
@dataclass
class Plan:
    settle: float = 1.25e-9         # start of the 1010 window
    # Four periods are one clk2 cycle, so every serializer path is taken once. Against eight,
    # the zero moved by 0.4 code (0.2 ps) at ss_hot and 0.6 code (0.09 ps) at ff_cold, and
    # the run is a quarter shorter.
    periods: int = 4                # whole periods measured in each pattern
    latency: float = 1.0e-9         # from the switch of d to the 0101 window
    injected: float = 6e-12
    clock_edge: float = 12e-12
    source_ohms: float = 50.0
    # At 2 ps, the lane's step, the pad's zero at ff_cold moved by 3 codes (0.5 ps) while the
    # lane's own mismatch at one code moved by 0.1 ps (design notes, Lane time step).
    step: float = 1.25e-12

    @property
    def span(self):
        """Each window holds one period more than is measured, so a crossing that lands on
        its start can't leave it short of whole periods."""
        return (self.periods + 1) * PERIOD

    @property
    def switch(self):
        """Half a period after the last bench clk2 rise inside the 1010 window, in the middle
        of the first stage's window; the first stage takes d at the next rise, after the
        window."""
        cycles = math.floor((self.settle + self.span - CLOCK_START) / CLK2_PERIOD)
        return CLOCK_START + (cycles + 0.5) * CLK2_PERIOD

    @property
    def windows(self):
        second = self.switch + self.latency
        return {"1010": (self.settle, self.settle + self.span),
                "0101": (second, second + self.span)}

    @property
    def stop(self):
        return self.windows["0101"][1] + UI


@dataclass
class Line:
    slope: float                    # s per code
    offset: float                   # s at code 0

    def at(self, code):
        return self.offset + self.slope * code

    @property
    def zero(self):
        if self.slope == 0:
            raise PadTermError("the mismatch does not move with the code")
        return -self.offset / self.slope


@dataclass
class Result:
    taps: dict                      # the register writes of the run but the DCC code
    codes: tuple
    mismatch: dict                  # node -> pattern -> code -> s, even UI less odd UI
    lines: dict                     # "1010", "0101", "midpoint" -> Line of the pad
    pulse_width: Line               # half of 1010 less 0101 at the pad
    injected: float
    cpu: float
    even_phase: float = None        # even-UI boundary at the pads after a clk8p_src rise, s

    def predict(self, code):
        """The pad's even/odd mismatch at a DCC code, s."""
        return self.lines["midpoint"].at(code)

    def figures(self):
        out = {**{f"{name}_code": value for name, value in self.taps.items()},
               "injected_ui_mismatch_ps": self.injected * 1e12}
        for node in FIGURE_NODES:
            for pattern, values in self.mismatch[node].items():
                for code, value in values.items():
                    out[f"{node}_{pattern}_dcc{code}_ps"] = value * 1e12
        for name, line in self.lines.items():
            for code in self.codes:
                out[f"pad_{name}_dcc{code}_ps"] = line.at(code) * 1e12
            out[f"pad_{name}_ps_per_code"] = line.slope * 1e12
            out[f"pad_{name}_zero_code"] = line.zero
        for code in self.codes:
            out[f"pad_pulse_width_dcc{code}_ps"] = self.pulse_width.at(code) * 1e12
        if self.even_phase is not None:
            out["pad_even_boundary_phase_ps"] = self.even_phase * 1e12
        out["cpu_s"] = self.cpu
        return out


# SLICE INSTANCE

def read_slice(path=None):
    """The txslice subcircuit of the slice's netlist."""
    path = Path(path or ROOT / SLICE)
    if not path.is_file():
        raise PadTermError(f"missing {path}")
    subckts = netlist.read_subckts(path.read_text())
    if "txslice" not in subckts:
        raise PadTermError(f"{path} holds no txslice")
    return subckts["txslice"]


def slice_ports(path=None):
    return read_slice(path).ports


def slice_instance(ports, code_pins, vdd):
    """Instance line, and sources for the ports that neither the bench nor the logic's
    code outputs drive."""
    missing = [pin for pin in code_pins if pin not in ports]
    if missing:
        raise PadTermError(f"txslice lacks the code pins {', '.join(missing)}")
    held, nets = [], []
    for port in ports:
        if port == "vss":
            nets.append("0")
            continue
        if port in IDLE and port not in code_pins:
            held.append(f"vidle_{port} {port} 0 {vdd * IDLE[port]}")
        elif port not in BENCH_NETS | OUTPUTS | set(code_pins):
            raise PadTermError(f"txslice port {port} has no bench net")
        nets.append(port)
    return f"xslice {' '.join(nets)} txslice", held


def detector_inputs(path=None):
    """+1 where the slice's duty detector takes (txp, txn) as its (positive, negative) inputs,
    -1 where it takes them crossed."""
    found = [line.split() for line in read_slice(path).lines
             if line.split() and line.split()[-1] == "duty_detect"]
    if len(found) != 1:
        raise PadTermError(f"txslice holds {len(found)} duty detectors, not one")
    inputs = tuple(found[0][1:3])
    if inputs not in (("txp", "txn"), ("txn", "txp")):
        raise PadTermError(f"the duty detector's inputs are {' '.join(inputs)}, not the pads")
    return 1 if inputs == ("txp", "txn") else -1


def detector_reads_1010_high_in_the_even_ui(path=None):
    """Whether the detector's positive input is the pad that is high in the even UI on 1010,
    which the logic's duty loop takes for granted."""
    return PROBES["pad"][1] * detector_inputs(path) == 1


def missing_cells(cells_text, levels_text):
    """Subcircuits that the levels instantiate and nobody defines."""
    defined = set(netlist.read_subckts(cells_text)) | set(netlist.read_subckts(levels_text))
    used = set()
    for sub in netlist.read_subckts(levels_text).values():
        for line in sub.lines:
            if line[0] in "xX":
                used.add([w for w in line.split() if "=" not in w][-1])
    return sorted(used - defined)


# DECK

def data_sources(plan, vdd):
    """d0..d7 behind the source resistance: 1010 until the switch, then 0101.

    Every pin starts low, as the logic's outputs are in the lane. With 1010 on d the
    operating point of the latches has several solutions and did not converge at tt.
    """
    first, second = PATTERNS["1010"], PATTERNS["0101"]
    edge = plan.clock_edge
    lines = []
    for i, pin in enumerate(DATA):
        before = vdd * ((first >> i) & 1)
        after = vdd * ((second >> i) & 1)
        lines.append(f"v{pin} {pin}_src 0 pwl(0 0 {CLOCK_START:.4e} 0 {CLOCK_START + edge:.4e} {before} "
                     f"{plan.switch:.4e} {before} {plan.switch + edge:.4e} {after})")
        lines.append(f"r{pin} {pin}_src {pin} {plan.source_ohms}")
    return lines


def code_drivers(levels, vdd):
    """The code pins behind the kit buffers, as the logic drives them in the lane.

    When the DCC switch gates hung on the code pins, the 8 GHz clock kicked those pins by up
    to 0.3 V through the kit buffer and moved the pad's mismatch by 2 ps at tt against ideal
    sources. The deck keeps the lane's drive, so a cell that leans on its code pins shows it.
    """
    lines = [f"vddl vddl 0 {vdd}"]
    for line in code_sources(levels, high=f"{vdd}"):
        name, pin, ground, level = line.split()
        lines.append(f"{name} l_{pin} {ground} {level}")
        lines.append(f"xb_{pin} 0 vddl l_{pin} {pin} {lane.KIT_BUFFER}")
    return lines


def saved():
    names = [SOURCE]
    for vectors, _ in PROBES.values():
        names += vectors
    return names


def deck(plan, header, cells_text, levels_text, levels, ports, vdd, analysis="tran", nodesets=None):
    instance, held = slice_instance(ports, list(levels), vdd)
    parts = [f".include {ROOT / part}" for part in lane.PARTS]
    body = [
        "* durbridge pad term: slice from the bench clocks to the pads on the channel",
        f".include {header}",
        cells_text,
        levels_text,
        *parts,
        f"vdd vdd 0 {vdd}",
        "iref 0 iref 50u",
        "riref iref 0 1meg",
        *lane.clock_sources(plan, vdd),
        *data_sources(plan, vdd),
        *code_drivers(levels, vdd),
        *held,
        instance,
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        # from scratch, the comparator's latch starts decided, as in the lane
        *([detector.nodesets("xslice.xdetect", "xslice.xcompare", vdd,
                             outputs=("xslice.detectp", "xslice.detectn"))]
          if nodesets is None and "decision" in ports else []),
        *[f".nodeset v({node})={value:.6g}" for node, value in (nodesets or {}).items()],
        f".options num_threads=1 {lane.LATCH_OP_OPTIONS if analysis in ('op', 'ramp') else TRAN_OPTIONS} "
        "reltol=3e-3 vntol=1e-5 abstol=1e-10",
        ".control",
        FROM_NODESETS if nodesets else WARM_START,
        "set wr_singlescale",
        "set wr_vecnames",
        *(["op", "print all > start.txt"] if analysis == "op" else [
            f"dc {lane.supply_ramp(vdd)}", "set filetype=ascii", "write ramp.raw"]
          if analysis == "ramp" else [
            f"save {' '.join(saved())}",
            f"tran {plan.step:.3e} {plan.stop:.4e} 0 {plan.step:.3e}",
            f"wrdata padterm.dat {' '.join(saved())}"]),
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def operating_point(write, header, folder, levels, name, vdd):
    """The corner's operating point at one set of code levels. The corner's header at 25 C is
    solved by source stepping, and Newton at the corner starts from that solution with the
    comparator's latch decided. write(header, analysis, nodesets, levels) gives the deck.
    Returns the node voltages and the CPU seconds spent."""
    folder = Path(folder)
    warm = folder / "header_warm.spice"
    warm.write_text(lane.warm_header(Path(header).read_text()))
    start, spent = None, 0.0
    for suffix, head in [("op25", warm), ("op", header)]:
        path = folder / f"{name}_{suffix}.sp"
        path.write_text(write(head, "op", start, levels))
        (folder / "start.txt").unlink(missing_ok=True)
        try:
            log, cpu = spice.run(path, folder)
        except spice.SimulationError as error:
            if start is not None:
                raise spice.SimulationError(f"{path.name}: {error}") from error
            path.rename(folder / f"{name}_{suffix}_stepped.sp")
            spent += getattr(error, "cpu", 0.0)
            log, cpu = gmin_then_source(write, head, folder, levels, path)
            if log is None:
                # Source stepping stalled at tt and ff_cold once the predriver pull-ups grew,
                # so the supply is ramped at 25 C instead, with the inputs held at their
                # levels, and Newton starts from the ramp's last point.
                spent += cpu
                start, cpu = ramp(write, warm, folder, levels, name, vdd)
                spent += cpu
                path.write_text(write(head, "op", start, levels))
                log, cpu = named_run(path, folder, " after a supply ramp")
        spent += cpu
        lane.refuse_pseudo_transient(log, path)
        solution = spice.read_operating_point(folder / "start.txt")
        start = lane.decided(solution, vdd)
    return solution, spent


# At ss_cold, DCC code 192, source stepping from scratch stalled and so did the supply ramp
# at 0.075 to 0.1 V, while gmin stepping, which fails there, left Newton where source
# stepping then completed (34 CPU s). Where this fails too, the ramp is tried.
GMIN_THEN_SOURCE = "optran 0 1 1 0 0 0"


def gmin_then_source(write, head, folder, levels, path):
    """The 25 C operating point with gmin stepping ahead of source stepping: the log and CPU
    seconds, or None and the CPU seconds spent when it fails too."""
    text = write(head, "op", None, levels)
    if WARM_START not in text.splitlines():
        raise spice.SimulationError(f"{path.name}: the deck has no '{WARM_START}' line")
    path.write_text("\n".join(GMIN_THEN_SOURCE if line == WARM_START else line
                              for line in text.splitlines()) + "\n")
    try:
        return spice.run(path, folder)
    except spice.SimulationError as error:
        path.rename(path.with_name(f"{path.stem}_gmin.sp"))
        return None, getattr(error, "cpu", 0.0)


def named_run(path, folder, when=""):
    """spice.run, with the deck's name in its error."""
    try:
        return spice.run(path, folder)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{path.name}{when}: {error}") from error


def ramp(write, warm, folder, levels, name, vdd):
    """Node voltages at the top of a supply ramp at 25 C, and the CPU seconds."""
    path = folder / f"{name}_ramp.sp"
    path.write_text(write(warm, "ramp", None, levels))
    try:
        return lane.ramp_top(path, folder, vdd)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from error


# MEASUREMENT

def pattern_mismatch(t, v, level, sign, start, stop, periods=4):
    """Even UI less odd UI of a node carrying an alternating pattern, s, over the first
    whole periods from the first rise in the window. sign is +1 where the node is high in
    the even UI."""
    if sign not in (1, -1):
        raise ValueError(f"sign {sign} is neither +1 nor -1")
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < periods + 1:
        raise measure.MeasureError(f"fewer than {periods} whole periods in the window")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing / np.median(spacing) - 1) > 0.2):
        raise measure.MeasureError("the pattern does not alternate at one period in the window")
    return sign * measure.duty_mismatch(t, v, level, rises[0], rises[periods])


def phase(t, v, level, start, stop, period):
    """Mean time of the rising crossings modulo the period, s."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise measure.MeasureError("no rising crossing in the window")
    angle = np.angle(np.mean(np.exp(2j * np.pi * rises / period)))
    return angle / (2 * np.pi) * period % period


def check_shift(t, v, level, windows, period=PERIOD, skew=0.0):
    """The second pattern must lie one UI from the first, or the switch did not reach the node.
    skew, the even UI less the odd UI at the node's rising edges (taken as high in the even
    UI on 1010), moves that UI by half of itself; at DCC code 192 with doubled wire loads at
    ss_hot it reached 64 ps at the pads."""
    first = phase(t, v, level, *windows["1010"], period)
    second = phase(t, v, level, *windows["0101"], period)
    moved = (second - first) % period
    expected = period / 2 + skew / 2
    if abs(moved - expected) > period / 4:
        raise measure.MeasureError(
            f"the pattern moved by {moved * 1e12:.1f} ps, not one UI ({expected * 1e12:.1f} ps), "
            f"at the switch")


def node_wave(data, node):
    vectors, _ = PROBES[node]
    columns = [data.get(name.lower()) for name in vectors]
    if any(c is None for c in columns):
        raise measure.MeasureError(f"{node} was not written")
    return columns[0] - columns[1] if len(columns) == 2 else columns[0]


def analyse(data, plan, vdd):
    """node -> pattern -> mismatch, and the injected mismatch of the bench clock."""
    t = data["time"]
    windows = plan.windows
    if t[-1] < windows["0101"][1]:
        raise measure.MeasureError("the record ends before the 0101 window")
    out = {}
    for node, (vectors, sign) in PROBES.items():
        v = node_wave(data, node)
        level = 0.0 if len(vectors) == 2 else vdd / 2
        out[node] = {}
        for pattern, (start, stop) in windows.items():
            flip = 1 if node in CLOCK_PROBES or pattern == "1010" else -1
            out[node][pattern] = pattern_mismatch(t, v, level, sign * flip, start, stop, plan.periods)
        # the midpoint of the two patterns is the skew of the rising edges alone
        if node not in CLOCK_PROBES:
            check_shift(t, v, level, windows, skew=sign * (out[node]["1010"] + out[node]["0101"]) / 2)
    injected = measure.duty_mismatch(t, data[SOURCE.lower()], vdd / 2, windows["1010"][0])
    return out, injected


def even_boundary_phase(data, plan, vdd):
    """Phase of the pads' even-UI boundaries after the clk8p_src rises, s, from both
    windows. On 1010 the pads open the even UI on the edge towards their even-UI level, and
    on 0101 on the other edge."""
    t = data["time"]
    if SOURCE.lower() not in data:
        raise measure.MeasureError(f"{SOURCE} was not written")
    clock_rises = measure.crossings(t, data[SOURCE.lower()], vdd / 2, "rise")
    pad = node_wave(data, "pad")
    sign = PROBES["pad"][1]
    phases = []
    for pattern, (start, stop) in plan.windows.items():
        opening = "rise" if sign * (1 if pattern == "1010" else -1) == 1 else "fall"
        edges = measure.crossings(t, pad, 0.0, opening)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < plan.periods:
            raise measure.MeasureError(f"fewer than {plan.periods} even-UI boundaries at the pads on {pattern}")
        phases.append(measure.clock_phase(edges, clock_rises, PERIOD))
    return circular_mean(np.concatenate(phases), PERIOD, UI / 4)


def circular_mean(phases, period, spread):
    """Mean of phases on a circle of one period; every phase must lie within spread of it."""
    phases = np.asarray(phases, dtype=float)
    mean = np.angle(np.mean(np.exp(2j * np.pi * phases / period))) / (2 * np.pi) * period % period
    apart = (phases - mean + period / 2) % period - period / 2
    if np.any(np.abs(apart) > spread):
        raise measure.MeasureError(f"the even-UI boundaries spread by {np.ptp(apart) * 1e12:.1f} ps")
    return float(mean)


def line_through(points):
    """Straight line through two (code, value) points."""
    if len(points) != 2:
        raise PadTermError(f"a line needs two codes, not {len(points)}")
    (a, va), (b, vb) = sorted(points.items())
    if a == b:
        raise PadTermError("the two codes are equal")
    slope = (vb - va) / (b - a)
    return Line(slope, va - slope * a)


def pad_lines(pad):
    """Lines of the pad's mismatch against code from {pattern: {code: s}}."""
    for pattern in PATTERNS:
        if pattern not in pad:
            raise PadTermError(f"no {pattern} figures at the pad")
    if set(pad["1010"]) != set(pad["0101"]):
        raise PadTermError("the two patterns were run at different codes")
    lines = {pattern: line_through(pad[pattern]) for pattern in PATTERNS}
    one, other = lines["1010"], lines["0101"]
    lines["midpoint"] = Line((one.slope + other.slope) / 2, (one.offset + other.offset) / 2)
    # 1010 less 0101 is twice the pulse width on the pattern that is high in the even UI
    sign = PROBES["pad"][1]
    pulse_width = Line(sign * (one.slope - other.slope) / 2, sign * (one.offset - other.offset) / 2)
    return lines, pulse_width


# RUN

def run(header, netlist_path, folder, vdd, post_code, codes=(90, 108), plan=None, pre_code=0, tail_code=None):
    """The pad's UI mismatch against DCC code at one set of taps; one run a code. A tail
    code of None leaves the tail at its reset value."""
    dcc_codes = tuple(int(c) for c in codes)
    if len(set(dcc_codes)) != 2:
        raise PadTermError(f"two different DCC codes are needed, not {codes}")
    plan = plan or Plan()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for needed in [*lane.PARTS, *lane.LEVELS]:
        if not (ROOT / needed).is_file():
            raise PadTermError(f"missing {needed}; run make first")
    ports = slice_ports()
    cells_text, levels_text = lane.slice_netlist(netlist_path)
    missing = missing_cells(cells_text, levels_text)
    if lane.KIT_BUFFER not in netlist.read_subckts(cells_text):
        missing.append(lane.KIT_BUFFER)
    if missing:
        raise PadTermError(f"the netlist lacks the cells {', '.join(missing)}")

    taps = {"pre": int(pre_code), "post": int(post_code), **({} if tail_code is None else {"tail": int(tail_code)})}
    try:
        levels = {dcc: code_levels(**taps, dcc=dcc) for dcc in dcc_codes}
    except CodeError as error:
        raise PadTermError(f"logic: {error}") from error

    def write(head, analysis, nodesets, pins):
        return deck(plan, head, cells_text, levels_text, pins, ports, vdd, analysis, nodesets)

    def one(dcc):
        # Each code is solved from its own levels, in its own folder. The models have no
        # voltage limiting, so Newton across a change of code (code 90 to 88, or the reset
        # codes to code 64 at ff_cold) went to NaN in its first iteration.
        name = f"padterm_dcc{dcc}"
        where = folder / name
        where.mkdir(exist_ok=True)
        nodesets, op_cpu = operating_point(write, header, where, levels[dcc], name, vdd)
        path = where / f"{name}.sp"
        path.write_text(write(header, "tran", nodesets, levels[dcc]))
        log, seconds = spice.run(path, where, watch=f"pad term transient at DCC code {dcc}")
        lane.refuse_pseudo_transient(log, path)
        (where / "padterm.dat").replace(where / f"{name}.dat")
        data = spice.read_table(where / f"{name}.dat", saved())
        figures, source = analyse(data, plan, vdd)
        # A phase that can't be read leaves the lane's comparison without a value, and the
        # pad term's own figures stand.
        try:
            even_phase = even_boundary_phase(data, plan, vdd)
        except measure.MeasureError as error:
            progress.say(f"no even-UI boundary phase at DCC code {dcc}: {error}")
            even_phase = None
        return dcc, figures, source, even_phase, op_cpu + seconds

    mismatch = {node: {pattern: {} for pattern in PATTERNS} for node in PROBES}
    injected, phases, cpu = [], [], 0.0
    for dcc, figures, source, even_phase, seconds in spice.side_by_side(one, dcc_codes):
        injected.append(source)
        phases.append(even_phase)
        cpu += seconds
        for node, patterns in figures.items():
            for pattern, value in patterns.items():
                mismatch[node][pattern][dcc] = value

    lines, pulse_width = pad_lines(mismatch["pad"])
    even_phase = None
    if None not in phases:
        try:
            even_phase = circular_mean(phases, PERIOD, UI / 4)
        except measure.MeasureError as error:
            progress.say(f"no even-UI boundary phase across the DCC codes: {error}")
    return Result(taps, dcc_codes, mismatch, lines, pulse_width, float(np.mean(injected)), cpu, even_phase)

