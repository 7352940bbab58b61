import multiprocessing
from pathlib import Path

import pytest

from durbridge import simcache, spice


def rc_deck(folder, include, title="rc", note="* first comment", output="out.dat"):
    """A one-node RC step whose resistor comes from include; it writes output."""
    deck = Path(folder) / "rc.sp"
    deck.write_text("\n".join([
        f"* {title}",
        note,
        f".include {include}",
        "vin in 0 pwl(0 0 10p 1)",
        "c1 out 0 1p",
        ".control",
        "tran 1p 100p",
        f"wrdata {output} v(out)",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n")
    return deck


def resistor(folder, ohms):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "r.inc"
    path.write_text(f"r1 in out {ohms}\n")
    return path


def entries(store):
    return sorted(p.name for p in Path(store).iterdir() if p.is_dir())


def test_the_same_run_from_two_folders_is_made_once(tmp_path):
    store = tmp_path / "store"
    first, second = tmp_path / "a", tmp_path / "b"
    made = simcache.run(rc_deck(first, resistor(first / "inc", 50)), first, ["out.dat"], store)
    # another title, comment and include path, with the same included text
    taken = simcache.run(rc_deck(second, resistor(second / "other", 50), title="again", note="* other"),
                         second, ["out.dat"], store)
    assert (made.shared, taken.shared) == (False, True)
    assert made.cpu > 0 and taken.cpu == 0
    assert (second / "out.dat").read_bytes() == (first / "out.dat").read_bytes()
    assert (second / "rc.log").read_text() == made.log
    assert (second / "rc.shared").is_file() and not (first / "rc.shared").exists()
    assert len(entries(store)) == 1


def test_a_changed_include_runs_again(tmp_path):
    store = tmp_path / "store"
    first, second = tmp_path / "a", tmp_path / "b"
    simcache.run(rc_deck(first, resistor(first, 50)), first, ["out.dat"], store)
    again = simcache.run(rc_deck(second, resistor(second, 100)), second, ["out.dat"], store)
    assert not again.shared
    assert (second / "out.dat").read_bytes() != (first / "out.dat").read_bytes()
    assert len(entries(store)) == 2


def test_a_changed_line_of_the_deck_runs_again(tmp_path):
    store = tmp_path / "store"
    first, second = tmp_path / "a", tmp_path / "b"
    simcache.run(rc_deck(first, resistor(first, 50)), first, ["out.dat"], store)
    deck = rc_deck(second, resistor(second, 50))
    deck.write_text(deck.read_text().replace("c1 out 0 1p", "c1 out 0 2p"))
    assert not simcache.run(deck, second, ["out.dat"], store).shared


def test_a_failed_run_stores_nothing_and_runs_again(tmp_path):
    store = tmp_path / "store"
    for name in ("a", "b"):
        folder = tmp_path / name
        deck = rc_deck(folder, resistor(folder, 50))
        # no end mark: spice.run refuses the log
        deck.write_text(deck.read_text().replace(f"echo {spice.END_MARK}", "echo cut short"))
        with pytest.raises(spice.SimulationError):
            simcache.run(deck, folder, ["out.dat"], store)
        assert (folder / "rc.log").is_file()
    assert entries(store) == []


def test_a_run_that_leaves_an_output_unwritten_fails(tmp_path):
    folder = tmp_path / "a"
    deck = rc_deck(folder, resistor(folder, 50), output="other.dat")
    with pytest.raises(spice.SimulationError, match="wrote no out.dat"):
        simcache.run(deck, folder, ["out.dat"], tmp_path / "store")
    assert entries(tmp_path / "store") == []


def test_a_missing_include_fails(tmp_path):
    folder = tmp_path / "a"
    folder.mkdir()
    with pytest.raises(spice.SimulationError, match="does not exist"):
        simcache.run(rc_deck(folder, tmp_path / "none.inc"), folder, ["out.dat"], tmp_path / "store")


def _shared(args):
    folder, store = args
    outcome = simcache.run(rc_deck(folder, resistor(folder, 50)), folder, ["out.dat"], store)
    return outcome.shared


def test_two_processes_asking_at_once_make_one_run(tmp_path):
    store = tmp_path / "store"
    jobs = [(tmp_path / name, store) for name in ("a", "b", "c")]
    with multiprocessing.get_context("fork").Pool(3) as pool:
        shared = pool.map(_shared, jobs)
    assert sorted(shared) == [False, True, True]
    outputs = {(folder / "out.dat").read_bytes() for folder, _ in jobs}
    assert len(outputs) == 1
