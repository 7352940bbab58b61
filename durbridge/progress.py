import re
import sys
import threading
import time
from pathlib import Path

# Progress goes to the terminal that started the run. signoff gives a bench no terminal on
# stdout or stderr, both of which land in the bench's log with its figures, so the lines are
# written to /dev/tty as well whenever stderr is not a terminal. None of them holds " = ",
# the form of a figure.

EVERY = 30.0  # seconds between reports on a running transient
REFERENCE = re.compile(rb"Reference value :\s*([-+0-9.eE]+)")
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TAIL = 4096
STAMP = re.compile(r"\[\d\d:\d\d:\d\d\] ")


def is_progress(line):
    """Whether a line of a bench's log is one that say wrote."""
    return STAMP.match(line) is not None


def say(text, stream=None):
    line = f"[{time.strftime('%H:%M:%S')}] {text}"
    stream = stream or sys.stderr
    print(line, file=stream, flush=True)
    if stream is sys.stderr and not sys.stderr.isatty():
        try:
            with open("/dev/tty", "w") as tty:
                tty.write(line + "\n")
        except OSError:
            pass


def spice_number(word):
    """A SPICE number such as 3.6425e-08 or 36.4n; None when it is not one."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match:
        return None
    try:
        value = float(match.group(1))
    except ValueError:
        return None
    suffix = match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SUFFIXES.get(suffix[:1], 1.0) if suffix[:1] in SUFFIXES or not suffix else None


def stop_time(deck_text):
    """The stop time of the deck's first tran line, s; None without one."""
    match = TRAN.search(deck_text)
    return spice_number(match.group(2)) if match else None


def reached(log_path):
    """The last time point that ngspice reported in its log, s; None before the first."""
    try:
        with open(log_path, "rb") as handle:
            handle.seek(0, 2)
            handle.seek(max(0, handle.tell() - TAIL))
            found = REFERENCE.findall(handle.read())
    except OSError:
        return None
    for word in reversed(found):
        try:
            return float(word)
        except ValueError:
            continue
    return None


class Watch:
    """Reports a running transient's time point every EVERY seconds until the block ends."""

    def __init__(self, label, deck_path, log_path, every=EVERY, report=say):
        self.label, self.log_path, self.every, self.report = label, Path(log_path), every, report
        try:
            self.stop = stop_time(Path(deck_path).read_text())
        except OSError:
            self.stop = None
        self.done = threading.Event()
        self.thread = threading.Thread(target=self._loop, daemon=True)

    def line(self):
        now = reached(self.log_path)
        if now is None:
            return f"{self.label}: starting"
        if not self.stop:
            return f"{self.label}: at {now * 1e9:.2f} ns"
        return f"{self.label}: {now * 1e9:.2f} of {self.stop * 1e9:.2f} ns ({100 * now / self.stop:.0f} %)"

    def _loop(self):
        while not self.done.wait(self.every):
            self.report(self.line())

    def __enter__(self):
        self.report(f"{self.label}: started")
        self.thread.start()
        return self

    def __exit__(self, *_):
        self.done.set()
        self.thread.join()
        self.report(f"{self.label}: finished")
