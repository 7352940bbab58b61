import os
import stat
import sys
import threading
import time

import pytest

from durbridge import spice

BUSY = """#!{python}
import sys, time
seconds = float(open(sys.argv[2]).read().split()[1])
end = time.process_time() + seconds
while time.process_time() < end:
    pass
print("{mark}")
"""


@pytest.fixture
def busy_ngspice(tmp_path, monkeypatch):
    """An 'ngspice' on the PATH that spends the CPU seconds its deck names, then ends its log."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(BUSY.format(python=sys.executable, mark=spice.END_MARK))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def busy_deck(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "busy.sp"
    deck.write_text(f"busy {seconds}\n")
    return deck


def test_cpu_of_runs_side_by_side_is_each_run_own(busy_ngspice):
    decks = [busy_deck(busy_ngspice / name, seconds) for name, seconds in (("a", 0.6), ("b", 0.2))]
    results = spice.side_by_side(lambda deck: spice.run(deck, deck.parent), decks, workers=2)
    cpus = [cpu for _, cpu in results]
    assert cpus[0] == pytest.approx(0.6, abs=0.15)
    assert cpus[1] == pytest.approx(0.2, abs=0.15)
    assert (busy_ngspice / "a" / "busy.log").read_text().strip() == spice.END_MARK


def test_side_by_side_keeps_the_order_of_its_items():
    def slow_first(item):
        time.sleep(0.2 if item == 0 else 0.0)
        return item * 10

    assert spice.side_by_side(slow_first, [0, 1, 2], workers=3) == [0, 10, 20]


def test_side_by_side_runs_at_most_its_workers_at_once():
    running, peak, lock = [0], [0], threading.Lock()

    def job(_):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    spice.side_by_side(job, range(7), workers=3)
    assert peak[0] == 3


def test_side_by_side_raises_the_first_failure_after_every_call_ends():
    ended = []

    def job(item):
        if item in (1, 2):
            raise spice.SimulationError(f"run {item} failed")
        time.sleep(0.1)
        ended.append(item)

    with pytest.raises(spice.SimulationError, match="run 1 failed"):
        spice.side_by_side(job, [0, 1, 2, 3], workers=2)
    assert sorted(ended) == [0, 3]
