import csv
import json
import math
import os
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests/cases/duty_tables.toml"
IMAGE = ROOT / "build/rtl/logic/txlogic.vvp"
CASES_MODULE = "logic_cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TOP_CODE = 255
TRACE_COLUMNS = ("time_ns", "pattern", "swap", "code", "decision")


class DutyError(RuntimeError):
    """A duty table is unusable, or a run of the loop failed."""


# TABLES
# Mismatch is the even UI minus the odd UI in ps, and a higher DCC code
# lengthens the even UI.

@dataclass(frozen=True)
class Table:
    corner: str
    run: str                          # the runs that gave these figures
    adjuster_step_ps: float
    adjuster_range_ps: tuple          # reach below and above code 128
    clock_zero_code: float            # code that zeroes the mismatch at the clock
    pad_codes: tuple
    pad_mismatch_ps: tuple            # at pad_codes, with the bench's injected mismatch
    pulse_width_ps: float             # fall delay minus rise delay at the pad
    gain_mv_per_ps: float             # detector output per ps of duty error
    ripple_mv: float                  # peak to peak
    noise_mv: float                   # rms at the comparator, each strobe
    offset_mv: float                  # comparator offset

    def pad_ps(self, code):
        """Pad UI mismatch on PRBS at a code."""
        (first, second), (low, high) = self.pad_codes, self.pad_mismatch_ps
        slope = (high - low) / (second - first)
        return low + slope * (np.asarray(code, dtype=float) - first)

    def pad_zero_code(self):
        (first, second), (low, high) = self.pad_codes, self.pad_mismatch_ps
        return first - low * (second - first) / (high - low)

    def clock_ps(self, code):
        """UI mismatch at the clock, before the muxes and the pads."""
        return self.adjuster_step_ps * (np.asarray(code, dtype=float) - self.clock_zero_code)

    def detector_mv(self, code, odd):
        """Detector output at the strobe. A one-UI shift of the pattern reverses
        the skew and the sampled ripple and keeps the pulse-width term."""
        sign = -1.0 if odd else 1.0
        reading = sign * self.pad_ps(code) + 2.0 * self.pulse_width_ps
        return self.gain_mv_per_ps * reading + sign * self.ripple_mv / 2.0

    def trip_code(self, odd, swap):
        """Code at which the comparator input crosses zero, without noise."""
        sign = -1.0 if odd else 1.0
        target = self.offset_mv if swap else -self.offset_mv
        skew = sign * ((target - sign * self.ripple_mv / 2.0) / self.gain_mv_per_ps
                       - 2.0 * self.pulse_width_ps)
        (first, second), (low, high) = self.pad_codes, self.pad_mismatch_ps
        return first + (skew - low) * (second - first) / (high - low)

    def shifted(self, skew_ps):
        """The same table with skew_ps more mismatch at the pad."""
        low, high = self.pad_mismatch_ps
        return replace(self, pad_mismatch_ps=(low + skew_ps, high + skew_ps))


def check_table(table):
    for field in fields(Table):
        value = getattr(table, field.name)
        if field.name in ("corner", "run"):
            if not isinstance(value, str) or not value.strip():
                raise DutyError(f"{table.corner}: {field.name} must be a non-empty string")
            continue
        values = value if isinstance(value, tuple) else (value,)
        if isinstance(value, tuple) and len(value) != 2:
            raise DutyError(f"{table.corner}: {field.name} must hold two numbers")
        for number in values:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise DutyError(f"{table.corner}: {field.name} is not a finite number: {value!r}")
    if table.adjuster_step_ps <= 0 or table.gain_mv_per_ps <= 0:
        raise DutyError(f"{table.corner}: adjuster step and detector gain must be positive")
    if table.ripple_mv < 0 or table.noise_mv < 0:
        raise DutyError(f"{table.corner}: ripple and noise can't be negative")
    if table.adjuster_range_ps[0] >= 0 or table.adjuster_range_ps[1] <= 0:
        raise DutyError(f"{table.corner}: the adjuster range must reach below and above zero")
    (first, second), (low, high) = table.pad_codes, table.pad_mismatch_ps
    if first == second or (high - low) * (second - first) <= 0:
        raise DutyError(f"{table.corner}: the pad mismatch must rise with code between two codes")
    return table


def table_from(corner, entry):
    names = {field.name for field in fields(Table)} - {"corner"}
    if set(entry) != names:
        missing, extra = sorted(names - set(entry)), sorted(set(entry) - names)
        raise DutyError(f"{corner}: missing {missing}, unknown {extra}")
    values = {name: tuple(value) if isinstance(value, list) else value for name, value in entry.items()}
    return check_table(Table(corner=corner, **values))


def load_tables(path=TABLES):
    """{corner: Table} from the typed-in tables."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DutyError(f"can't read {path}: {error}") from error
    if set(data) != set(CORNERS):
        raise DutyError(f"{path} must hold exactly the corners {CORNERS}, has {sorted(data)}")
    return {corner: table_from(corner, data[corner]) for corner in CORNERS}


# COMPARATOR

class Comparator:
    """Detector and StrongARM decisions with seeded noise."""

    def __init__(self, table, seed):
        self.table = table
        self.random = np.random.default_rng(seed)

    def decide(self, code, odd, swap):
        detector = self.table.detector_mv(code, odd)
        difference = -detector if swap else detector
        noise = self.table.noise_mv * self.random.standard_normal()
        return int(difference + self.table.offset_mv + noise > 0)


def middle_code(trips):
    """The code that the RTL writes from its four trip codes."""
    return min(TOP_CODE, (sum(trips) + 4) // 4)


def out_of_range(trips):
    return any(trip in (0, TOP_CODE) for trip in trips)


# TRACE

def write_trace(path, rows):
    with Path(path).open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(TRACE_COLUMNS)
        writer.writerows(rows)


def read_trace(path):
    """Trace rows as a structured array; every column must be present and numeric."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"missing trace {path}")
    with path.open(newline="") as source:
        reader = csv.reader(source)
        header = next(reader, None)
        if tuple(header or ()) != TRACE_COLUMNS:
            raise DutyError(f"{path}: header must be {','.join(TRACE_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                time, pattern, swap, code, decision = row
                rows.append((float(time), pattern, int(swap), int(code), int(decision)))
            except ValueError as error:
                raise DutyError(f"{path}:{number}: unreadable row {row}") from error
            if pattern not in ("1010", "0101"):
                raise DutyError(f"{path}:{number}: unknown pattern {pattern}")
    kinds = [("time_ns", float), ("pattern", "U4"), ("swap", int), ("code", int), ("decision", int)]
    return np.array(rows, dtype=kinds)


# COCOTB RUNS

def run_cases(folder, tests=None, image=IMAGE, settings=None):
    """Run cases of the logic bench on the RTL image, every case but the training
    run when tests is None; [(name, passed, message)]. Raises DutyError when the
    simulation could not run or reported no case."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = Path(image)
    if not image.is_file():
        raise DutyError(f"missing {image}; run make logic_rtl")
    import cocotb_tools.config
    import find_libpython

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise DutyError("no libpython for cocotb")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    (folder / "settings.json").write_text(json.dumps(settings or {}, indent=1))
    environment = dict(os.environ)
    environment.update({
        "COCOTB_TOPLEVEL": "txlogic",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": CASES_MODULE,
        "COCOTB_RESULTS_FILE": str(results),
        "COCOTB_RANDOM_SEED": "1",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{libpython};{cocotb_tools.config.pygpi_entry_point()}",
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "bench"), environment.get("PYTHONPATH", "")]),
        "DURBRIDGE_LOGIC_DIR": str(folder),
    })
    if tests:
        environment["COCOTB_TEST_FILTER"] = "|".join(f"^{CASES_MODULE}\\.{name}$" for name in tests)
    else:
        environment["COCOTB_TEST_FILTER"] = f"^{CASES_MODULE}\\.(?!train$)"
    log = folder / "cocotb.log"
    with log.open("w") as output:
        done = subprocess.run(["vvp", "-m", str(cocotb_tools.config.lib_entry("vpi", "icarus")), str(image)],
                              cwd=folder, env=environment, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise DutyError(f"vvp exited with {done.returncode}; see {log}")
    cases = read_results(results)
    if not cases:
        raise DutyError(f"the run reported no case; see {log}")
    return cases


def read_results(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DutyError(f"can't read {path}: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        trouble = case.find("failure")
        if trouble is None:
            trouble = case.find("error")
        if case.find("skipped") is not None:
            raise DutyError(f"{path}: case {case.get('name')} was skipped")
        message = "" if trouble is None else (trouble.get("message") or trouble.text or "failed").strip()
        cases.append((case.get("name"), trouble is None, message))
    return cases


# TRAINING

def train(table, post_code, folder, seed=1, allow_failure=False, image=IMAGE, pre_code=0, tail_code=4):
    """Run the RTL's duty loop against the model with this table, FFE written first.
    post_code and pre_code are the taps' unit counts.
    Returns the DCC code, the trip codes of each pattern, the flags and the trace.
    Raises DutyError if the run fails, or if calibration ends flagged unless
    allow_failure is set."""
    if not isinstance(table, Table):
        table = table_from(table.get("corner", "table"), {k: v for k, v in table.items() if k != "corner"})
    check_table(table)
    if not 0 <= int(post_code) <= 19:
        raise DutyError(f"post code {post_code} is outside 0 to 19")
    if not 0 <= int(pre_code) <= 7:
        raise DutyError(f"pre code {pre_code} is outside 0 to 7")
    if not 0 <= int(tail_code) <= 7:
        raise DutyError(f"tail code {tail_code} is outside 0 to 7")
    folder = Path(folder).resolve()
    outcome = folder / "train.json"
    outcome.unlink(missing_ok=True)
    settings = {"table": asdict(table), "pre_code": int(pre_code), "post_code": int(post_code),
                "tail_code": int(tail_code), "seed": int(seed)}
    cases = run_cases(folder, ["train"], image, settings)
    if [name for name, _, _ in cases] != ["train"]:
        raise DutyError(f"expected the one case train, got {[name for name, _, _ in cases]}")
    (_, passed, message), = cases
    if not passed or not outcome.is_file():
        raise DutyError(f"the training run failed: {message or 'no result'}; see {folder / 'cocotb.log'}")
    found = json.loads(outcome.read_text())
    found["trace"] = read_trace(folder / "trace.csv")
    if found["failed"] and not allow_failure:
        raise DutyError(f"calibration ended flagged at {table.corner}: trips {found['trips']}, "
                        f"time-out {found['timed_out']}")
    return found
