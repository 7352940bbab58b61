import os
import sys
from pathlib import Path

import numpy as np
import pytest

from durbridge import driver_decks as decks
from durbridge import spice
from durbridge.measure import MeasureError

sys.path.insert(0, str(decks.ROOT / "bench"))
import strongarm  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
VDD = 0.665


# LATCH STATE

@pytest.mark.parametrize("q, qb, decision", [(0.0, VDD, 0), (VDD, 0.0, 1), (0.05, 0.6, 0), (0.6, 0.05, 1)])
def test_latch_state_reads_the_decision(q, qb, decision):
    assert strongarm.latch_state(q, qb, VDD) == decision


@pytest.mark.parametrize("q, qb", [(0.333, 0.333), (0.45, 0.2), (0.2, 0.45), (np.nan, VDD), (0.0, np.inf)])
def test_an_undecided_latch_fails(q, qb):
    with pytest.raises(MeasureError):
        strongarm.latch_state(q, qb, VDD)


def test_starting_decisions_read_the_first_point():
    data = {"v(xcompareup.q)": np.array([0.0, VDD]), "v(xcompareup.qb)": np.array([VDD, 0.0]),
            "v(xcomparedown.q)": np.array([VDD, 0.0]), "v(xcomparedown.qb)": np.array([0.0, VDD])}
    assert strongarm.starting_decisions(data, ["up", "down"], VDD) == [0, 1]
    assert strongarm.starting_decisions(data, ["down", "up"], VDD) == [1, 0]


def test_starting_decisions_need_both_latch_nodes():
    data = {"v(xcompare3.q)": np.array([0.0, 0.0])}
    with pytest.raises(MeasureError):
        strongarm.starting_decisions(data, [3], VDD)


# NODESETS FROM THE NOMINAL SOLUTION

GUESS = {"vdd": VDD, "detectp": 0.52, "detectn": 0.51, "decision": 0.0, "xdetect.tail": 0.12,
         "xcompare.q": 0.0, "xcompare.qb": VDD, "xcompare.tail": 0.4, "txp": 0.33}


@pytest.mark.parametrize("decision", [0, 1])
def test_guessed_renames_and_sets_the_latch(decision):
    words = strongarm.guessed(GUESS, "down", VDD, decision).split()
    assert words[0] == ".nodeset"
    values = dict(word.split("=") for word in words[1:])
    assert float(values["v(xcomparedown.q)"]) == pytest.approx(decision * VDD)
    assert float(values["v(xcomparedown.qb)"]) == pytest.approx((1 - decision) * VDD)
    assert float(values["v(decisiondown)"]) == pytest.approx(decision * VDD)
    assert float(values["v(detectpdown)"]) == pytest.approx(0.52)
    assert float(values["v(xdetectdown.tail)"]) == pytest.approx(0.12)
    # nodes that a bench source holds in the other decks take no nodeset
    assert not any(key in values for key in ["v(vdd)", "v(txp)", "v(txpdown)"])


@pytest.mark.parametrize("guess", [{}, {"vdd": VDD, "xcompare.q": 0.0, "decision": 0.0}])
def test_guessed_needs_the_latch_and_its_output(guess):
    with pytest.raises(MeasureError):
        strongarm.guessed(guess, 1, VDD)


def test_a_pseudo_transient_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(strongarm.spice, "run", lambda deck, folder: ("Transient op started\n", 1.0))
    with pytest.raises(spice.SimulationError):
        strongarm.run_checked(tmp_path / "guess.sp", tmp_path)


# OPERATING POINT AT THE COLD CROSSING

def cold_crossing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* x_ss_cold_slow_rc", f".include {PDK / 'models/ngspice/7nm_SS.pm'}",
                                 ".option seed=1 rshunt=1e8", ".temp -40", f".param vdd={VDD}",
                                 ".param rfac=1.15", ".param cfac=1.15", ".param wfac=1.0"]) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((decks.ROOT / f"build/cells/{name}.spice").read_text()
                               for name in ["duty_detect", "strongarm"]))
    _, merged = strongarm.cells(cells)
    return header, merged


def test_nominal_start_decides_the_latch_at_the_cold_crossing(tmp_path):
    header, merged = cold_crossing(tmp_path)
    guess, cpu = strongarm.nominal_start(header, merged, 0.329, VDD, tmp_path)
    assert guess["xcompare.q"] < 0.01 and guess["xcompare.qb"] > VDD - 0.01
    assert guess["decision"] < 0.01
    assert cpu > 0
    assert ".temp 25" in (tmp_path / "header_warm.spice").read_text()
    assert decks.OWN_ORDER in (tmp_path / "guess_warm.sp").read_text()
    corner = (tmp_path / "guess.sp").read_text()
    assert f".include {header}" in corner and decks.NEWTON_ONLY in corner


def test_a_fresh_operating_point_leaves_the_latch_undecided_at_the_cold_crossing(tmp_path):
    # the case that nominal_start exists for: Newton fails from the general nodesets at -40 C
    # and gmin stepping ends at the metastable point
    header, merged = cold_crossing(tmp_path)
    deck = tmp_path / "fresh.sp"
    deck.write_text(strongarm.guess_deck(header, merged, 0.329, VDD,
                                         strongarm.dd.nodesets("xdetect", "xcompare", VDD), decks.OWN_ORDER,
                                         "fresh.txt"))
    spice.run(deck, tmp_path)
    fresh = spice.read_operating_point(tmp_path / "fresh.txt")
    with pytest.raises(MeasureError):
        strongarm.latch_state(fresh["xcompare.q"], fresh["xcompare.qb"], VDD)
