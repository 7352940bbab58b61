import contextlib
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from durbridge import progress

END_MARK = "durbridge-run-complete"
FAILURES = ("error", "aborted", "timestep too small", "simulation(s) aborted", "singular matrix")


class SimulationError(RuntimeError):
    """ngspice failed, aborted or left no complete result."""


# Runs that one bench makes side by side, each in its own folder and on one thread.
WORKERS = 3


def side_by_side(function, items, workers=WORKERS):
    """function(item) for every item, at most workers at once; the results in the order of
    items. Every call ends before the first failure, in the order of items, is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, item) for item in items]
    results, failure = [], None
    for future in futures:
        error = future.exception()
        if error is not None:
            failure = failure or error
        else:
            results.append(future.result())
    if failure is not None:
        raise failure
    return results


def spiceinit(folder):
    """The run folder's .spiceinit: the kit's compiled BSIM-CMG and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run(deck, folder, watch=None):
    """Run ngspice in batch on deck inside folder; return its log and the CPU seconds it took.
    With watch, a label, the run's time point is reported to the terminal as it goes."""
    folder = Path(folder)
    spiceinit(folder)
    path = folder / (Path(deck).stem + ".log")
    # The run's own CPU time comes from wait4 on its process, so that runs made side by
    # side are not counted in each other's time.
    with path.open("w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        with progress.Watch(watch, Path(deck) if Path(deck).is_absolute() else folder / deck, path) if watch else contextlib.nullcontext():
            _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    log = path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    try:
        check_log(log, proc.returncode)
    except SimulationError as error:
        error.cpu, error.log = cpu, log
        raise
    return log, cpu


def check_log(log, returncode=0):
    """Raise unless the log reached its end mark with no failure message."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    lowered = log.lower()
    for word in FAILURES:
        for line in lowered.splitlines():
            if word in line and "warning" not in line:
                raise SimulationError(f"ngspice reported: {line.strip()}")
    if END_MARK not in log:
        raise SimulationError("the ngspice log has no end: the run did not finish")


def read_table(path, names, scale="time"):
    """Columns written by wrdata with a single time scale and vector names."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no data in {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} is garbled: {data.shape} against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [n for n in [scale, *names] if n.lower() not in columns]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return columns


def read_printed(path, what="values"):
    """Every 'name = value' line that ngspice's print writes, in order; an unparsed line fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {what} in {path}")
    pairs = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        if not sep:
            raise SimulationError(f"unparsed line in {path}: {line!r}")
        try:
            pairs.append((name.strip(), float(value)))
        except ValueError:
            raise SimulationError(f"unparsed value in {path}: {line!r}") from None
    return pairs


def read_operating_point(path):
    """Node voltages printed by 'print all' after an op; device-internal nodes and branches are left out."""
    values = {name: value for name, value in read_printed(path, "operating point") if "#" not in name}
    if not values:
        raise SimulationError(f"no node voltages in {path}")
    return values


def read_raw_last(path):
    """Node voltages at the last point of an ascii raw file; branches and device nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path} is not an ascii raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    values = []
    for line in lines[values_at:]:
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            words = words[1:]
        try:
            if len(words) > 1:
                raise ValueError
            values += [float(w) for w in words]
        except ValueError:
            raise SimulationError(f"unparsed line in {path}: {line!r}") from None
    if points < 1 or len(values) != points * count:
        raise SimulationError(f"{path} holds {len(values)} values, not {points} x {count}")
    values = values[-count:]
    solution = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and "#" not in name and np.isfinite(value):
            solution[name[2:-1]] = value
    if not solution:
        raise SimulationError(f"{path} holds no node voltage")
    return solution
