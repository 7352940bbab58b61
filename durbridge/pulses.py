from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from durbridge import codes, lane, measure as eyes, model, netlist, spice
from durbridge.model import Budget, Pulses, check, margins, taps_at, write_pulses
from durbridge.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
STEP = UI / 64
DRIVER = "spice/driver.sp"

EDGE = 15e-12         # the final mux's edge budget
SOURCE_OHMS = 50.0
LAUNCH = 0.3e-9       # 50 % point of the first data edge
STOP = 5.0e-9         # the peak arrives 1.5 ns after launch, which leaves 51 UI of tail
RECORD = STOP - LAUNCH
# The lane's step. Against 1 ps, the model's eye at 1e-12 at tt fell from 34.7 to 33.0 mV and
# the stream's transistor eye from 108.6 to 106.5 mV, for 35 % less CPU (design notes,
# Lane time step). A preamble of 48 UI in place of 80 moved that eye by 11 %.
TIME_STEP = 2e-12
QUIET = 0.25e-9       # before the first edge, where every run still sits at its operating point
FLAT = 0.1e-3         # largest movement allowed there, V

POST_CODE = model.FULL_CODE
# Code 7 runs post groups 0 to 2 and code 15 all four, so the pair checks the binary
# weights as well as the linearity.
MIDDLE_CODE = 7


@dataclass(frozen=True)
class Run:
    name: str
    post_code: int
    dmain: tuple = ()   # bits a UI each from LAUNCH, low before and after
    dpost: tuple = ()
    stop: float = STOP


# STREAM
# The pulses at the full post code are taken in a PRBS7 stream, with dpost one bit behind
# dmain as in the lane, so that the slow nodes sit where data keeps them. The preamble
# (5 ns) is over two time constants of the CM loop. The stream with one bit set is run
# apart from the plain stream for either bit before it.

PREAMBLE_UI = 80


def previous(bits):
    return (0, *bits[:-1])


def set_bit(bits, before):
    """The first bit after the preamble that is a zero between 'before' and a zero, and the
    stream with that bit set."""
    for index in range(PREAMBLE_UI, len(bits) - 1):
        if (bits[index - 1], bits[index], bits[index + 1]) == (before, 0, 0):
            return index, (*bits[:index], 1, *bits[index + 1:])
    raise ValueError(f"no zero after a {before} in the stream")


def stream_runs(code):
    """The plain stream and the stream with one bit set after either bit, each long enough
    to hold the pulse record from the set bit; and where the bits were set."""
    period = tuple(int(bit) for bit in prbs7(PREAMBLE_UI + 130))
    sets = {name: set_bit(period, before)[0] for before, name in ((0, "after_zero"), (1, "after_one"))}
    plain = tuple(int(bit) for bit in prbs7(max(sets.values()) + int(np.ceil(RECORD / UI)) + 2))
    runs = [Run(f"stream_p{code}", code, plain, previous(plain),
                LAUNCH + max(sets.values()) * UI + RECORD + 2 * STEP)]
    for before, name in ((0, "after_zero"), (1, "after_one")):
        index, bits = set_bit(plain, before)
        runs.append(Run(f"{name}_p{code}", code, bits, previous(bits), LAUNCH + index * UI + RECORD + 2 * STEP))
    return runs, sets


STREAM_RUNS, SET_BITS = stream_runs(POST_CODE)
RUNS = [
    Run("main_p0", 0, dmain=(1,)),
    Run(f"post_p{POST_CODE}", POST_CODE, dpost=(1,)),
    Run(f"post_p{MIDDLE_CODE}", MIDDLE_CODE, dpost=(1,)),
    *STREAM_RUNS,
]


# DECK

def source(pin, bits=()):
    """A data input behind its source resistance, carrying bits a UI each from LAUNCH and low otherwise."""
    points, level = [(0, 0)], 0
    for index, bit in enumerate((*bits, 0)):
        if bit != level:
            boundary = LAUNCH + index * UI
            points += [(boundary - EDGE / 2, level), (boundary + EDGE / 2, bit)]
            level = bit
    if len(points) == 1:
        shape = "0"
    else:
        shape = "pwl(" + " ".join(f"{t * 1e12:.2f}p {'{vdd}' if high else '0'}" for t, high in points) + ")"
    return [f"v{pin} {pin}_source 0 {shape}", f"r{pin} {pin}_source {pin} {SOURCE_OHMS:g}"]


def deck(run, header, cells_text, levels_text, code_lines):
    parts = "\n".join(f".include {ROOT / part}" for part in lane.PARTS)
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
        "* DATA",
        *source("dmain", run.dmain),
        *source("dpost", run.dpost),
        "",
        "* DRIVER, CHANNEL AND RECEIVER",
        "xdriver dmain dpost post0 post1 post2 post3 tail0 tail1 tail2 cm0 cm1 en iref txp txn vdd vss driver",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        "",
        "* PIN WIRE LOADS",
        *[f"cw{pin} {pin} 0 {{0.15f*cfac*wfac}}" for pin in ("dmain", "dpost", "iref", "txp", "txn")],
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(rxp) v(rxn)",
        f"tran {TIME_STEP:.3e} {run.stop:.4e} 0 {TIME_STEP:.3e}",
        f"wrdata {run.name}.dat v(rxp) v(rxn)",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


# NETLIST

def driver_netlist(cells_path):
    """The cells with their device arrays merged, and the driver level alone with its
    parallel units merged, as the lane merges them."""
    cells_text = Path(cells_path).read_text()
    own = netlist.read_subckts(cells_text)
    leaves = {name for name, sub in own.items() if all(line.split()[0][0].upper() in "NRC" for line in sub.lines)}
    merged = [netlist.merge_devices(own[name]) for name in sorted(leaves)]
    level, scaled = netlist.merge_parallel((ROOT / DRIVER).read_text(), own, lane.MERGEABLE & set(own))
    return "\n".join([lane.without(cells_text, leaves), *merged, scaled]), level


# RUNS

@dataclass
class Wave:
    time: np.ndarray
    rx: np.ndarray       # rxp - rxn
    start_level: float   # at the operating point, before the first edge

    def record(self, start=LAUNCH):
        """rx on the pulse grid from start, over the pulse record."""
        grid = np.arange(0, RECORD, STEP)
        if self.time[0] > start or self.time[-1] < start + grid[-1]:
            raise spice.SimulationError(f"the run ends before the pulse record from {start * 1e9:.3f} ns")
        return np.interp(grid + start, self.time, self.rx)

    def whole(self, start=LAUNCH):
        """rx less its operating point on the pulse grid from start to the end of the run."""
        grid = np.arange(0, self.time[-1] - start, STEP)
        return np.interp(grid + start, self.time, self.rx) - self.start_level


def differential(path):
    table = spice.read_table(path, ["v(rxp)", "v(rxn)"])
    time = table["time"]
    # ngspice can write the last time point twice
    advancing = np.append(np.diff(time) > 0, True)
    time = time[advancing]
    rx = (table["v(rxp)"] - table["v(rxn)"])[advancing]
    quiet = rx[time <= QUIET]
    if time[0] > 0 or quiet.size < 2:
        raise spice.SimulationError(f"{path} does not begin at the operating point")
    if np.ptp(quiet) > FLAT:
        raise spice.SimulationError(f"{path} moves by {np.ptp(quiet) * 1e3:.2f} mV before its first edge")
    return Wave(time, rx, float(quiet.mean()))


def simulate(folder, header, cells_path, runs=None):
    """Run the pulse decks (every one unless runs is given), side by side, each in its own
    folder under folder; returns the waveforms by run name and the CPU seconds spent."""
    folder = Path(folder)
    for needed in [*lane.PARTS, DRIVER]:
        if not (ROOT / needed).is_file():
            raise spice.SimulationError(f"missing {needed}; run make first")
    cells_text, levels_text = driver_netlist(cells_path)
    chosen = RUNS if runs is None else runs
    code_lines = {code: codes.sources(codes.levels(post=code)) for code in {run.post_code for run in chosen}}

    def one(run):
        where = folder / run.name
        where.mkdir(parents=True, exist_ok=True)
        path = where / f"{run.name}.sp"
        path.write_text(deck(run, header, cells_text, levels_text, code_lines[run.post_code]))
        _, cpu = spice.run(path, where)
        return run.name, cpu, differential(where / f"{run.name}.dat")

    # the longest runs start first
    done = spice.side_by_side(one, sorted(chosen, key=lambda run: -run.stop))
    waves = {name: wave for name, _, wave in done}
    return waves, sum(cpu for _, cpu, _ in done)


# A run with its inputs held stays at its operating point within 0.01 mV over the record,
# so each pulse is taken against its own run's level before the first edge and no held
# run is made.

def pulse(wave, scale=1):
    """A pulse run less its own operating point, per unit."""
    return (wave.record() - wave.start_level) / scale


def set_pulse(waves, name, code=POST_CODE):
    """The change that one set bit makes in the stream, on the pulse grid from its launch."""
    start = LAUNCH + SET_BITS[name] * UI
    return waves[f"{name}_p{code}"].record(start) - waves[f"stream_p{code}"].record(start)


@dataclass
class Measured:
    pulses: Pulses
    middle: np.ndarray   # post pulse per unit at MIDDLE_CODE; None in the lane's training
    zero_level: float    # rx with every input low at post code 0, V
    cpu_seconds: float
    stream: Wave = None  # the plain PRBS7 stream at POST_CODE

    @property
    def post_peak(self):
        """Post unit pulse at its largest magnitude, with its sign, V."""
        return float(self.pulses.post[np.argmax(np.abs(self.pulses.post))])

    @property
    def middle_peak_ratio(self):
        return float(self.middle[np.argmax(np.abs(self.middle))]) / self.post_peak

    def middle_eye_error(self, budget=Budget()):
        """Worst-case eye at MIDDLE_CODE with superposed taps, built from its own unit pulse,
        less that from the full code's, V."""
        plain = replace(self.pulses, after_zero=None, after_one=None)
        own = replace(plain, post=self.middle)
        heights = [margins(taps_at(p, MIDDLE_CODE), budget).worst_case for p in (own, plain)]
        return heights[0] - heights[1]

    def stream_eyes(self):
        """The stream's eye after the preamble, on the transistors and composed from the pulses, V."""
        if self.stream is None:
            raise model.ModelError("no stream run")
        bits = np.array(STREAM_RUNS[0].dmain)
        peak = self.pulses.time[np.argmax(self.pulses.after_zero)]
        judged = min(int((self.stream.time[-1] - LAUNCH - peak) / UI) - 1, bits.size) - PREAMBLE_UI
        if judged < 16:
            raise model.ModelError(f"the stream holds {judged} bits after its preamble")
        before, bits = bits[:PREAMBLE_UI], bits[PREAMBLE_UI:PREAMBLE_UI + judged]
        start = LAUNCH + PREAMBLE_UI * UI + peak - UI / 2
        bench = eyes.eye_scan(self.stream.time, self.stream.rx, start, UI, judged, bits)
        composed = model.sequence_eye(self.pulses, POST_CODE, bits, before)
        return bench.best.height, composed.best.height


# The lane's training leaves out the middle code's run, which only checks the post tap's
# binary weights for the model bench's printout.
TRAINING_RUNS = [run for run in RUNS if run.name != f"post_p{MIDDLE_CODE}"]


def measure(folder, header, cells_path, middle=True):
    """Pulse responses of both taps at the receiver, written to pulses.txt in folder. Without
    middle, the middle code's run is left out and Measured.middle is None."""
    waves, cpu = simulate(folder, header, cells_path, None if middle else TRAINING_RUNS)
    main = pulse(waves["main_p0"])
    post = pulse(waves[f"post_p{POST_CODE}"], POST_CODE)
    middle = pulse(waves[f"post_p{MIDDLE_CODE}"], MIDDLE_CODE) if middle else None
    after = [set_pulse(waves, name) for name in ("after_zero", "after_one")]
    pulses = check(Pulses(np.arange(main.size) * STEP, main, post, UI, *after))
    streams = [model.Stream(np.array(run.dmain), waves[run.name].whole()) for run in STREAM_RUNS]
    pulses = model.refit(pulses, streams)
    write_pulses(Path(folder) / "pulses.txt", pulses)
    return Measured(pulses, middle, waves["main_p0"].start_level, cpu, waves[f"stream_p{POST_CODE}"])
