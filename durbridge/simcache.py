"""Runs of one deck on the same inputs, made once for every bench of a build.

The lane's training and the model bench run the same pulse decks at a corner. A deck's key
is the hash of its text, with each included file replaced by the hash of that file's text
(and so on down its own includes), full-line comments and the title dropped, together with
the run folder's .spiceinit and the ngspice binary. The first process to take a key runs
ngspice and stores the log and the named outputs under the store; a process that asks for
the same key meanwhile waits on the key's lock and then copies them. A failed run stores
nothing, so the next process to ask runs it again."""
import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from durbridge import spice

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "simcache"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.IGNORECASE)
DONE = "complete"


@dataclass
class Outcome:
    log: str
    cpu: float        # CPU seconds spent here: 0 when the run was shared
    shared: bool      # True when another process, or an earlier call, made the run


def _lines_digest(lines, base, memo):
    """Hash of deck lines, with comments and blank lines dropped and each included file
    replaced by its own hash; relative includes are taken from base."""
    digest = hashlib.sha256()
    for line in lines:
        if line.lstrip().startswith("*") or not line.strip():
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(2).strip("'\""))
            digest.update(b"include " + _file_digest(target if target.is_absolute() else base / target, memo).encode())
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def _file_digest(path, memo):
    path = Path(path).resolve()
    if path not in memo:
        if not path.is_file():
            raise spice.SimulationError(f"the deck includes {path}, which does not exist")
        memo[path] = _lines_digest(path.read_bytes().decode(errors="replace").splitlines(), path.parent, memo)
    return memo[path]


def key(deck, folder):
    """The key of deck as it would run in folder."""
    deck, folder = Path(deck), Path(folder)
    digest = hashlib.sha256()
    # the title line is left out, as ngspice reads no element from it
    digest.update(_lines_digest(deck.read_text().splitlines()[1:], folder, {}).encode())
    init = folder / ".spiceinit"
    digest.update(init.read_bytes() if init.is_file() else b"no spiceinit")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise spice.SimulationError("ngspice is not on the PATH")
    stat = Path(ngspice).resolve().stat()
    digest.update(f"{Path(ngspice).resolve()} {stat.st_size} {stat.st_mtime_ns}".encode())
    return digest.hexdigest()


def run(deck, folder, outputs, store=STORE):
    """Run deck in folder as spice.run does, unless the same run is stored: then copy its log
    and outputs (file names in folder) into folder. Raises SimulationError as spice.run does,
    or when a run leaves one of its outputs unwritten."""
    deck, folder, store = Path(deck), Path(folder), Path(store)
    spice.spiceinit(folder)
    name = key(deck, folder)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / name
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / DONE).is_file():
            for output in outputs:
                shutil.copyfile(entry / output, folder / output)
            log = (entry / "log").read_text()
            (folder / (deck.stem + ".log")).write_text(log)
            (folder / (deck.stem + ".shared")).write_text(f"run shared from {entry}\n")
            return Outcome(log, 0.0, True)
        log, cpu = spice.run(deck, folder)
        missing = [output for output in outputs if not (folder / output).is_file()]
        if missing:
            raise spice.SimulationError(f"{deck.name} wrote no {', '.join(missing)}")
        partial = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=store))
        for output in outputs:
            shutil.copyfile(folder / output, partial / output)
        (partial / "log").write_text(log)
        (partial / DONE).write_text(f"{cpu:.3f} CPU seconds in {folder}\n")
        # under the lock an entry exists only once complete, so the rename never meets one
        os.rename(partial, entry)
        return Outcome(log, cpu, False)
