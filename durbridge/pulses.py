from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import codes, lane, model, netlist, spice
from durbridge.model import Budget, Pulses, check, margins, pulse_at, write_pulses

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
STEP = UI / 64
DRIVER = "spice/driver.sp"

EDGE = 15e-12         # the final mux's edge budget
SOURCE_OHMS = 50.0
LAUNCH = 0.3e-9       # 50 % point of the first data edge
STOP = 5.0e-9         # the peak arrives 1.5 ns after launch, which leaves 51 UI of tail
TIME_STEP = 1e-12

POST_CODE = 15
# Code 7 runs post groups 0 to 2 and code 15 all four, so the pair checks the binary
# weights as well as the linearity.
MIDDLE_CODE = 7


@dataclass(frozen=True)
class Run:
    name: str
    post_code: int
    main: bool = False   # one UI high on dmain
    post: bool = False   # one UI high on dpost


RUNS = [
    Run("zero_p0", 0),
    Run("main_p0", 0, main=True),
    Run(f"zero_p{POST_CODE}", POST_CODE),
    Run(f"post_p{POST_CODE}", POST_CODE, post=True),
    Run(f"zero_p{MIDDLE_CODE}", MIDDLE_CODE),
    Run(f"post_p{MIDDLE_CODE}", MIDDLE_CODE, post=True),
]


# DECK

def source(pin, pulsed):
    """A data input behind its source resistance, low throughout or high for one UI from LAUNCH."""
    if pulsed:
        start = LAUNCH - EDGE / 2
        points = [(0, "0"), (start, "0"), (start + EDGE, "{vdd}"),
                  (start + UI, "{vdd}"), (start + UI + EDGE, "0")]
        shape = "pwl(" + " ".join(f"{t * 1e12:.2f}p {level}" for t, level in points) + ")"
    else:
        shape = "0"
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
        *source("dmain", run.main),
        *source("dpost", run.post),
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
        f"tran {TIME_STEP:.3e} {STOP:.4e} 0 {TIME_STEP:.3e}",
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

def differential(path):
    """rxp - rxn on the pulse grid, from LAUNCH."""
    table = spice.read_table(path, ["v(rxp)", "v(rxn)"])
    time = table["time"]
    # ngspice can write the last time point twice
    advancing = np.append(np.diff(time) > 0, True)
    time = time[advancing]
    rx = (table["v(rxp)"] - table["v(rxn)"])[advancing]
    grid = np.arange(0, STOP - LAUNCH, STEP)
    if time[0] > LAUNCH or time[-1] < LAUNCH + grid[-1]:
        raise spice.SimulationError(f"{path} does not cover the pulse record")
    return np.interp(grid + LAUNCH, time, rx)


def simulate(folder, header, cells_path):
    """Run every pulse deck in folder; returns the waveforms by run name and the CPU seconds."""
    folder = Path(folder)
    for needed in [*lane.PARTS, DRIVER]:
        if not (ROOT / needed).is_file():
            raise spice.SimulationError(f"missing {needed}; run make first")
    cells_text, levels_text = driver_netlist(cells_path)
    code_lines = {}
    waves, cpu = {}, 0.0
    for run in RUNS:
        if run.post_code not in code_lines:
            code_lines[run.post_code] = codes.sources(codes.levels(post=run.post_code))
        path = folder / f"{run.name}.sp"
        path.write_text(deck(run, header, cells_text, levels_text, code_lines[run.post_code]))
        _, seconds = spice.run(path, folder)
        cpu += seconds
        waves[run.name] = differential(folder / f"{run.name}.dat")
    return waves, cpu


@dataclass
class Measured:
    pulses: Pulses
    middle: np.ndarray   # post pulse per unit at MIDDLE_CODE
    zero_level: float    # rx with every input low at post code 0, V
    cpu_seconds: float

    @property
    def post_peak(self):
        """Post unit pulse at its largest magnitude, with its sign, V."""
        return float(self.pulses.post[np.argmax(np.abs(self.pulses.post))])

    @property
    def middle_peak_ratio(self):
        return float(self.middle[np.argmax(np.abs(self.middle))]) / self.post_peak

    def middle_eye_error(self, budget=Budget()):
        """Worst-case eye at MIDDLE_CODE built from its own unit pulse, less that from the full code's, V."""
        time, ui = self.pulses.time, self.pulses.ui
        own = Pulses(time, self.pulses.main, self.middle, ui)
        heights = [margins(time, pulse_at(p, MIDDLE_CODE), ui, budget).worst_case for p in (own, self.pulses)]
        return heights[0] - heights[1]


def measure(folder, header, cells_path):
    """Pulse responses of both taps at the receiver, written to pulses.txt in folder."""
    waves, cpu = simulate(folder, header, cells_path)
    main = waves["main_p0"] - waves["zero_p0"]
    post = (waves[f"post_p{POST_CODE}"] - waves[f"zero_p{POST_CODE}"]) / POST_CODE
    middle = (waves[f"post_p{MIDDLE_CODE}"] - waves[f"zero_p{MIDDLE_CODE}"]) / MIDDLE_CODE
    pulses = check(Pulses(np.arange(main.size) * STEP, main, post, UI))
    write_pulses(Path(folder) / "pulses.txt", pulses)
    return Measured(pulses, middle, float(waves["zero_p0"][0]), cpu)
