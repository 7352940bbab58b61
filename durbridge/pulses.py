from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from durbridge import codes, lane, measure as eyes, model, netlist, spice
from durbridge.model import Codes, Pulses, check, write_pulses
from durbridge.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
WORKERS = 2
STEP = UI / 64
LEVELS = ["spice/clockpath.sp", "spice/serializer.sp", "spice/driver.sp"]

# BENCH CLOCKS
# The lane's bench clocks, without the injected mismatch: the model's budget carries the
# DCC residual, and the DCC code is at its reset value.
CLOCKS = SimpleNamespace(clock_edge=lane.Plan.clock_edge, injected=0.0, source_ohms=lane.Plan.source_ohms)
CLOCK_START = 100e-12     # first edge of the bench clocks
CK8_DELAY = 74e-12        # bench clock to ck8 at tt (design notes, The 8 GHz clock arrived late)
HOLD = 25e-12             # 20 % of the 125 ps bit at even and odd, either side of a ck8 rise

# DATA AT EVEN AND ODD
# Each pair of bits is held for 2 UI at even and odd, and the final muxes take it at the
# ck8 rise in the middle of that time. Bit k's record starts at the launch + k UI. ck8 lags
# the bench clock by 74 ps at tt and about 112 ps at ss_hot, so the launch is placed from a
# short run of the clock path at the corner; LAUNCH is its place at tt.
EDGE = 15e-12
SOURCE_OHMS = 50.0
FIRST_PAIR = 2
CLOCK_RUN = 1.2e-9        # ck8 rises at the same phase from its third cycle on


def launch_at(phase):
    """The launch for ck8 rising at a phase after each bench clock edge, s."""
    return CLOCK_START + phase % (2 * UI) + UI + FIRST_PAIR * 2 * UI


LAUNCH = launch_at(CK8_DELAY)
RECORD = 4.85e-9          # the peak comes 1.6 ns after launch, which leaves 52 UI of tail
# The lane's step. Against 1 ps, the model's eye at 1e-12 at tt fell from 34.7 to 33.0 mV and
# the stream's transistor eye from 108.6 to 106.5 mV, for 35 % less CPU (design notes,
# Lane time step).
TIME_STEP = 2e-12
# rx must sit still until the first bit can reach it through the channel (1.43 ns), which
# also shows that the clocks' start left the driver alone
QUIET = 1.2e-9            # after the launch
FLAT = 0.1e-3             # largest movement allowed there, V

# LONE PULSES
# Each tap's unit pulse is what its units add to a lone one at the top tail code.
TOP_TAIL = model.read_peak().top
PRE_UNITS = 7
POST_UNITS = 15
CHECK_TAIL = 3            # a second tail code, to check that pulses scale with the unit current


@dataclass(frozen=True)
class Run:
    name: str
    codes: Codes
    bits: tuple = (1,)    # a UI each from the launch, low before and after
    length: float = RECORD + 2 * STEP
    launch: float = LAUNCH

    @property
    def stop(self):
        return self.launch + self.length

    def at(self, launch):
        return replace(self, launch=launch)


LONE_RUNS = [
    Run("main", Codes(0, 0, TOP_TAIL)),
    Run("pre", Codes(PRE_UNITS, 0, TOP_TAIL)),
    Run("post", Codes(0, POST_UNITS, TOP_TAIL)),
]
CHECK_RUN = Run("main_tail", Codes(0, 0, CHECK_TAIL))


# STREAM
# The pattern pulses at the stream codes are fitted to a PRBS7 stream, so that the slow
# nodes sit where data keeps them. The preamble (5 ns) is over two time constants of the CM
# loop, and the fit reads the whole period of PRBS7 after it.

PREAMBLE_UI = 80
JUDGED_UI = 127
# the last judged bit's pulse peaks about 26 UI after its launch, and the fit reads its
# cursors to +3
AFTER_UI = 30


def stream_run(stream_codes):
    bits = tuple(int(bit) for bit in prbs7(PREAMBLE_UI + JUDGED_UI + AFTER_UI))
    return Run("stream", stream_codes, bits, len(bits) * UI)


# DECK

def source(pin, bits, launch=LAUNCH):
    """A data input behind its source resistance, holding each bit for 2 UI from the launch,
    low before and after."""
    points, level = [(0, 0)], 0
    for index, bit in enumerate((*bits, 0)):
        if bit != level:
            boundary = launch + index * 2 * UI
            points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, bit)]
            level = bit
    if len(points) == 1:
        shape = "0"
    else:
        shape = "pwl(" + " ".join(f"{t * 1e12:.2f}p {'{vdd}' if high else '0'}" for t, high in points) + ")"
    return [f"v{pin} {pin}_source 0 {shape}", f"r{pin} {pin}_source {pin} {SOURCE_OHMS:g}"]


def even_odd(bits):
    """Bits a UI each as the two 2-UI streams that the final muxes take."""
    bits = tuple(bits) + (0,) * (len(bits) % 2)
    return bits[0::2], bits[1::2]


WIRED = ["even", "odd", "ck8", "ck8b", "ck4", "ck4b", "ck2", "ck2b", "clk2out",
         "dpre", "dmain", "dpost", "iref", "txp", "txn"]

# LATCH STATES
# The bench clocks hold ck8 low at the operating point, where the retiming latch of each
# final mux and the second latch of each latch pair are closed, and source stepping left
# them holding ones: the driver started at a one and took 3 ns to come back once ck8 ran.
# Their storage nodes are therefore held at the levels that data low gives while the
# operating point is found, and let go when the transient starts.
HELD = {"latch_mux_hs": ("xb", 1), "latch_pair": ("xs", 0)}


def latch_states(levels_text, cells_text, vdd):
    """.ic lines for the closed latches of serializer_back in the instance xback."""
    levels = netlist.read_subckts(levels_text)
    cells = netlist.read_subckts(cells_text)
    if "serializer_back" not in levels:
        raise spice.SimulationError("the levels hold no serializer_back")
    held = []
    for line in levels["serializer_back"].lines:
        words = line.split()
        cell = [word for word in words if "=" not in word][-1]
        if words[0][0] not in "xX" or cell not in HELD:
            continue
        node, high = HELD[cell]
        if cell not in cells or not any(node in line.split() for line in cells[cell].lines):
            raise spice.SimulationError(f"{cell} has no node {node} to hold")
        held.append(f"v(xback.{words[0].lower()}.{node})={vdd * high:.6g}")
    if not held:
        raise spice.SimulationError("serializer_back holds no final mux or latch pair")
    return ".ic " + " ".join(held)


# The driver at P = 15 found no operating point with KLU in either order at tt, and found it
# with the Sparse solver.
SOLVERS = ("klu", "sparse")
OP_FAILED = "The operating point could not be simulated successfully"
OWN_ORDER = "optran 1 1 1 0 0 0"   # ngspice's own order less its pseudo-transient


def deck(run, header, cells_text, levels_text, code_lines, vdd, solver=SOLVERS[0]):
    parts = "\n".join(f".include {ROOT / part}" for part in lane.PARTS)
    even, odd = even_odd(run.bits)
    body = [
        f"* durbridge pulse bench: {run.name}",
        f".include {header}",
        cells_text,
        levels_text,
        parts,
        "",
        "* SUPPLIES AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vbench bench 0 {vdd}",
        "iref bench iref 50u",
        "",
        "* CODES FROM THE LOGIC",
        *code_lines,
        "",
        "* BENCH CLOCKS AND CLOCK PATH",
        *lane.clock_sources(CLOCKS, "{vdd}"),
        "xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7",
        "+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss clockpath",
        "",
        "* DATA AT THE FINAL MUXES",
        *source("even", even, run.launch),
        *source("odd", odd, run.launch),
        "xback even odd ck8 ck8b dpre dmain dpost vdd vss serializer_back",
        latch_states(levels_text, cells_text, vdd),
        "",
        "* DRIVER, CHANNEL AND RECEIVER",
        "xdriver dpre dmain dpost pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1 en",
        "+ iref txp txn vdd vss driver",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        "",
        "* WIRE LOADS",
        *[f"cw{pin} {pin} 0 {{0.15f*cfac*wfac}}" for pin in WIRED],
        "",
        f".options {solver}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OWN_ORDER,
        "save v(rxp) v(rxn) v(ck8)",
        f"tran {TIME_STEP:.3e} {run.stop:.4e} 0 {TIME_STEP:.3e}",
        f"wrdata {run.name}.dat v(rxp) v(rxn) v(ck8)",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def clock_deck(header, cells_text, levels_text, code_lines, vdd):
    """The bench clocks, the clock path and the final muxes with data low, for ck8's phase."""
    return "\n".join([
        "* durbridge pulse bench: ck8 phase",
        f".include {header}",
        cells_text,
        levels_text,
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        *code_lines,
        *lane.clock_sources(CLOCKS, "{vdd}"),
        "xclock clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7",
        "+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss clockpath",
        "veven even 0 0",
        "vodd odd 0 0",
        "xback even odd ck8 ck8b dpre dmain dpost vdd vss serializer_back",
        latch_states(levels_text, cells_text, vdd),
        *[f"cw{pin} {pin} 0 {{0.15f*cfac*wfac}}" for pin in WIRED if pin not in ("iref", "txp", "txn")],
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OWN_ORDER,
        "save v(ck8)",
        f"tran 1e-12 {CLOCK_RUN:.4e} 0 1e-12",
        "wrdata clock.dat v(ck8)",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


def ck8_phase(time, ck8, vdd):
    """Mean time of ck8's rises after a bench clock edge, modulo 2 UI, from its third cycle, s."""
    rises = eyes.crossings(time, ck8, vdd / 2, "rise")
    rises = rises[rises > CLOCK_START + 4 * UI]
    if rises.size < 3:
        raise spice.SimulationError("ck8 does not run in the clock path's run")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (rises - CLOCK_START) / (2 * UI))))
    return float(angle / (2 * np.pi) * 2 * UI % (2 * UI))


def run_deck(run, where, write):
    """Run the deck with each solver in turn until one finds the operating point; returns
    the CPU seconds of every attempt."""
    spent = 0.0
    for solver in SOLVERS:
        path = where / f"{run.name}.sp"
        path.write_text(write(solver))
        try:
            log, cpu = spice.run(path, where)
        except spice.SimulationError as error:
            spent += getattr(error, "cpu", 0.0)
            if OP_FAILED not in getattr(error, "log", "") or solver == SOLVERS[-1]:
                raise spice.SimulationError(f"{path}: {error}") from error
            (where / f"{run.name}.log").replace(where / f"{run.name}_{solver}.log")
            continue
        lane.refuse_pseudo_transient(log, path)
        return spent + cpu


# NETLIST

def bench_netlist(cells_path):
    """The cells with their device arrays merged, and the clock path, serializer and driver
    levels with their parallel units merged, as the lane merges them."""
    cells_text = Path(cells_path).read_text()
    own = netlist.read_subckts(cells_text)
    leaves = {name for name, sub in own.items() if all(line.split()[0][0].upper() in "NRC" for line in sub.lines)}
    merged = [netlist.merge_devices(own[name]) for name in sorted(leaves)]
    levels = "\n".join((ROOT / level).read_text() for level in LEVELS)
    levels, scaled = netlist.merge_parallel(levels, own, lane.MERGEABLE & set(own))
    return "\n".join([lane.without(cells_text, leaves), *merged, scaled]), levels


# RUNS

@dataclass
class Wave:
    time: np.ndarray
    rx: np.ndarray       # rxp - rxn
    start_level: float   # before the first bit reaches the receiver
    launch: float = LAUNCH

    def record(self, start=None):
        """rx on the pulse grid from start (the launch), over the pulse record."""
        start = self.launch if start is None else start
        grid = np.arange(0, RECORD, STEP)
        if self.time[0] > start or self.time[-1] < start + grid[-1]:
            raise spice.SimulationError(f"the run ends before the pulse record from {start * 1e9:.3f} ns")
        return np.interp(grid + start, self.time, self.rx)

    def whole(self, start=None):
        """rx less its level before the data on the pulse grid from start (the launch) to the
        end of the run."""
        start = self.launch if start is None else start
        grid = np.arange(0, self.time[-1] - start, STEP)
        return np.interp(grid + start, self.time, self.rx) - self.start_level


def data_times(bits, launch=LAUNCH):
    """Times at which even or odd changes, s."""
    even, odd = even_odd(bits)
    changes = set()
    for stream in (even, odd):
        for index, (was, now) in enumerate(zip((0, *stream), (*stream, 0))):
            if was != now:
                changes.add(launch + index * 2 * UI)
    return np.array(sorted(changes))


def ck8_clearance(time, ck8, bits, vdd, launch=LAUNCH):
    """The smallest time between a change of even or odd and a rise of ck8, s."""
    rises = eyes.crossings(time, ck8, vdd / 2, "rise")
    changes = data_times(bits, launch)
    if rises.size < 2 or changes.size == 0:
        raise spice.SimulationError("ck8 does not run or the data does not change")
    return float(np.min(np.abs(changes[:, None] - rises[None, :])))


def differential(path, bits, vdd, launch=LAUNCH):
    table = spice.read_table(path, ["v(rxp)", "v(rxn)", "v(ck8)"])
    time = table["time"]
    # ngspice can write the last time point twice
    advancing = np.append(np.diff(time) > 0, True)
    time = time[advancing]
    rx = (table["v(rxp)"] - table["v(rxn)"])[advancing]
    quiet = rx[time <= launch + QUIET]
    if time[0] > 0 or quiet.size < 2:
        raise spice.SimulationError(f"{path} does not begin at the operating point")
    if np.ptp(quiet) > FLAT:
        raise spice.SimulationError(f"{path} moves by {np.ptp(quiet) * 1e3:.2f} mV before the first bit arrives")
    clearance = ck8_clearance(time, table["v(ck8)"][advancing], bits, vdd, launch)
    if clearance < HOLD:
        raise spice.SimulationError(f"{path}: even and odd change {clearance * 1e12:.1f} ps from a ck8 rise, "
                                    f"under {HOLD * 1e12:.0f} ps")
    return Wave(time, rx, float(quiet.mean()), launch), clearance


def simulate(folder, header, cells_path, runs, vdd):
    """Run the pulse decks side by side, each in its own folder under folder; returns the
    waveforms by run name, the smallest clearance of the data from a ck8 rise and the CPU
    seconds spent."""
    folder = Path(folder)
    for needed in [*lane.PARTS, *LEVELS]:
        if not (ROOT / needed).is_file():
            raise spice.SimulationError(f"missing {needed}; run make first")
    cells_text, levels_text = bench_netlist(cells_path)
    code_lines = {}
    for run in runs:
        if run.codes not in code_lines:
            pins = codes.levels(pre=run.codes.pre, post=run.codes.post, tail=run.codes.tail)
            code_lines[run.codes] = codes.sources(pins)

    def one(run):
        where = folder / run.name
        where.mkdir(parents=True, exist_ok=True)
        cpu = run_deck(run, where, lambda solver: deck(run, header, cells_text, levels_text,
                                                        code_lines[run.codes], vdd, solver))
        return run.name, cpu, *differential(where / f"{run.name}.dat", run.bits, vdd, run.launch)

    # the longest runs start first
    done = spice.side_by_side(one, sorted(runs, key=lambda run: -run.stop), WORKERS)
    waves = {name: wave for name, _, wave, _ in done}
    return waves, min(clearance for *_, clearance in done), sum(cpu for _, cpu, _, _ in done)


def clock_phase(folder, header, cells_path, vdd):
    """ck8's phase at the corner from a short run of the clock path; and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_text, levels_text = bench_netlist(cells_path)
    path = folder / "clock.sp"
    path.write_text(clock_deck(header, cells_text, levels_text, codes.sources(codes.levels()), vdd))
    log, cpu = spice.run(path, folder)
    lane.refuse_pseudo_transient(log, path)
    table = spice.read_table(folder / "clock.dat", ["v(ck8)"])
    return ck8_phase(table["time"], table["v(ck8)"], vdd), cpu


# A run with its inputs held stays at its level within 0.01 mV over the record, so each
# pulse is taken against its own run's level before the first bit arrives, and no held run
# is made.

def pulse(wave):
    """A lone one's run less its own level."""
    return wave.record() - wave.start_level


@dataclass
class Measured:
    pulses: Pulses
    superposed: Codes     # the codes that superposition of the lone pulses picks
    zero_level: float     # rx with every input low at the top tail code, V
    cpu_seconds: float
    clearance: float      # smallest time from a change at even or odd to a ck8 rise, s
    stream: Wave = None   # the plain PRBS7 stream at the stream codes
    tail_ratio: float = None  # the lone one's peak at CHECK_TAIL over that at the top code
    rounds: int = 1       # streams taken
    choice: model.Choice = None
    ck8_phase: float = None  # ck8's rise after each bench clock edge, modulo 2 UI, s

    @property
    def unit_peaks(self):
        """Largest magnitude of the pre and post unit pulses, with their signs, V."""
        return tuple(float(p[np.argmax(np.abs(p))]) for p in (self.pulses.pre, self.pulses.post))

    def stream_eyes(self):
        """The stream's eye after the preamble, on the transistors and composed from the pulses, V."""
        if self.stream is None:
            raise model.ModelError("no stream run")
        bits = np.array(STREAM_BITS)
        peak = self.pulses.time[np.argmax(self.pulses.ones[0, 0])]
        launch = self.stream.launch
        judged = min(int((self.stream.time[-1] - launch - peak) / UI) - 1, bits.size) - PREAMBLE_UI
        if judged < 16:
            raise model.ModelError(f"the stream holds {judged} bits after its preamble")
        before, bits = bits[:PREAMBLE_UI], bits[PREAMBLE_UI:PREAMBLE_UI + judged]
        start = launch + PREAMBLE_UI * UI + peak - UI / 2
        bench = eyes.eye_scan(self.stream.time, self.stream.rx, start, UI, judged, bits)
        composed = model.sequence_eye(self.pulses, self.pulses.codes, bits, before)
        return bench.best.height, composed.best.height


STREAM_BITS = stream_run(Codes(0, 0, TOP_TAIL)).bits


def lone_pulses(waves):
    main = pulse(waves["main"])
    pre = (pulse(waves["pre"]) - main) / PRE_UNITS
    post = (pulse(waves["post"]) - main) / POST_UNITS
    return check(Pulses(np.arange(main.size) * STEP, main, pre, post, UI))


def pattern_pulses(lone, waves, stream_codes):
    """The lone pulses with the pattern pulses at the stream codes: superposed, with their
    cursors near the peak fitted to the stream after its preamble."""
    plain = model.read_peak().scale(stream_codes.tail) * model.superposed(lone, stream_codes.pre, stream_codes.post)
    ones = np.broadcast_to(plain, (2, 2, plain.size)).copy()
    pulses = check(Pulses(lone.time, lone.main, lone.pre, lone.post, UI, ones, stream_codes))
    stream = model.Stream(np.array(stream_run(stream_codes).bits), waves["stream"].whole())
    return model.refit(pulses, [stream], skip=PREAMBLE_UI)


def near(one, other):
    return abs(one.pre - other.pre) <= 1 and abs(one.post - other.post) <= 1


def measure(folder, header, cells_path, vdd, budget=model.Budget(), tail_check=True):
    """Pulse responses at the receiver: the lone pulses, the codes that their superposition
    picks, and the pattern pulses from a stream at those codes. When the model with the
    pattern pulses picks codes beyond the neighbours of the stream codes, the stream is
    taken once more at its codes. Writes pulses.txt in folder. Without tail_check, the run
    at the second tail code is left out and Measured.tail_ratio is None."""
    folder = Path(folder)
    phase, cpu = clock_phase(folder / "clock", header, cells_path, vdd)
    launch = launch_at(phase)
    lone_runs = [run.at(launch) for run in [*LONE_RUNS, *([CHECK_RUN] if tail_check else [])]]
    waves, clearance, seconds = simulate(folder / "lone", header, cells_path, lone_runs, vdd)
    cpu += seconds
    lone = lone_pulses(waves)
    tail_ratio = None
    if tail_check:
        tail_ratio = float(pulse(waves[CHECK_RUN.name]).max() / lone.main.max())
    picked = model.choose(lone, budget).codes

    stream_codes, rounds = picked, 0
    while True:
        rounds += 1
        streams, gap, seconds = simulate(folder / f"stream_{rounds}", header, cells_path,
                                         [stream_run(stream_codes).at(launch)], vdd)
        clearance, cpu = min(clearance, gap), cpu + seconds
        pulses = pattern_pulses(lone, streams, stream_codes)
        choice = model.choose(pulses, budget)
        if near(choice.codes, stream_codes) or rounds == 2:
            break
        stream_codes = choice.codes
    write_pulses(folder / "pulses.txt", pulses)
    return Measured(pulses, picked, waves["main"].start_level, cpu, clearance, streams["stream"], tail_ratio,
                    rounds, choice, phase)
