import os
import sys
from pathlib import Path

import pytest

from durbridge import driver_decks as decks
from durbridge import lane
from durbridge import spice

sys.path.insert(0, str(decks.ROOT / "bench"))
import deemph  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


# SUPPLY RAMP

def test_supply_ramp_steps_from_zero_to_the_supply():
    assert lane.supply_ramp(0.7) == "vdd 0 0.7 0.0175"


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_supply_ramp_lands_on_the_supply(vdd):
    # ngspice adds the step to the source value and stops once it passes the end by 2.2e-13 V
    _, _, stop, step = lane.supply_ramp(vdd).split()
    value = 0.0
    for _ in range(lane.RAMP_STEPS):
        value += float(step)
    assert float(stop) == vdd
    assert abs(value - vdd) < 2e-13


INVERTER = [f".include {PDK / 'models/ngspice/7nm_TT.pm'}", "vin in 0 0.7", "N1 out in 0 0 nmos_lvt l=20n nfin=2",
            "N2 out in vdd vdd pmos_lvt l=20n nfin=2", "rload out mid 200k", "rmid mid 0 200k"]


def hot_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* hot\n.temp 125\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n.param wfac=1.0\n")
    return decks.Corner(header, header, tmp_path, 0.7, 125.0)


def test_corner_states_solves_each_state_at_the_corner(tmp_path):
    states = {"high": ["alter vin dc = 0.7"], "low": ["alter vin dc = 0"]}
    found, cpu = decks.corner_states(hot_corner(tmp_path), "inv", "inverter", "", INVERTER, states, ["v(out)", "v(mid)"])
    assert found["high"]["v(out)"] < 1e-3
    assert found["low"]["v(out)"] == pytest.approx(0.7, abs=0.01)
    assert found["low"]["v(mid)"] == pytest.approx(found["low"]["v(out)"] / 2, rel=1e-3)
    assert cpu > 0

    # the ramps run at 25 C, and each state is solved again at the corner by Newton from them
    warm = (tmp_path / "inv_warm.sp").read_text()
    assert warm.count("dc vdd 0 0.7 0.0175") == 2
    assert ".temp 25" in (tmp_path / "inv_header_warm.spice").read_text()
    for tag in states:
        text = (tmp_path / f"inv_{tag}.sp").read_text()
        assert f".include {tmp_path / 'header.spice'}" in text
        assert ".nodeset v(out)=" in text and ".nodeset v(vdd)" not in text
        assert decks.NEWTON_ONLY in text


def test_corner_states_refuses_a_ramp_short_of_the_supply(tmp_path, monkeypatch):
    def short_ramp(folder, name, make, options):
        (tmp_path / "inv_high.raw").write_text(RAW.replace("7.0e-01", "6.825e-01"))
        return "", 1.0
    monkeypatch.setattr(decks, "run_either", short_ramp)
    with pytest.raises(spice.SimulationError, match="stopped at 0.6825"):
        decks.corner_states(hot_corner(tmp_path), "inv", "inverter", "", INVERTER, {"high": []}, ["v(out)"])


def test_corner_states_needs_every_ramp(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "run_either", lambda folder, name, make, options: ("", 1.0))
    with pytest.raises(spice.SimulationError, match="no raw file"):
        decks.corner_states(hot_corner(tmp_path), "inv", "inverter", "", INVERTER, {"high": []}, ["v(out)"])


RAW = """\
Title: ramp
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv-sweep\tvoltage
\t1\tv(vdd)\tvoltage
\t2\tv(out)\tvoltage
Values:
 0\t3.5e-01
\t3.5e-01
\t1.0e-03

 1\t7.0e-01
\t7.0e-01
\t2.0e-03
"""


# DATA HELD EACH WAY

def test_data_alters_hold_each_copy_and_its_mirror():
    high = deemph.data_alters(0.7, low=False)
    low = deemph.data_alters(0.7, low=True)
    assert high == ["alter vdpre_t dc = 0.7", "alter vdmain_t dc = 0.7", "alter vdpost_t dc = 0",
                    "alter vdpre_s dc = 0.7", "alter vdmain_s dc = 0.7", "alter vdpost_s dc = 0.7",
                    "alter vdpre_b dc = 0", "alter vdmain_b dc = 0.7", "alter vdpost_b dc = 0.7"]
    assert low == ["alter vdpre_t dc = 0", "alter vdmain_t dc = 0", "alter vdpost_t dc = 0.7",
                   "alter vdpre_s dc = 0", "alter vdmain_s dc = 0", "alter vdpost_s dc = 0",
                   "alter vdpre_b dc = 0.7", "alter vdmain_b dc = 0", "alter vdpost_b dc = 0"]


# NO PSEUDO-TRANSIENT

def optran(text):
    (line,) = [line for line in text.splitlines() if line.startswith("optran")]
    return [float(word) for word in line.split()[1:]]


@pytest.mark.parametrize("options, given", [
    (decks.OP_OPTIONS, None),
    (decks.TRAN_OPTIONS, None),
    (decks.OP_OPTIONS + decks.SOURCE_FIRST, None),
    (decks.OP_OPTIONS, decks.NEWTON_ONLY),
])
def test_every_deck_leaves_out_the_pseudo_transient(options, given):
    text = decks.deck("title", None, "", [], ["op"], options=options, parts=False, optran=given)
    assert optran(text)[4] == 0


def test_default_order_keeps_newton_gmin_and_source_stepping():
    text = decks.deck("title", None, "", [], ["op"], parts=False)
    assert optran(text)[:3] == [1, 1, 1]
    assert optran(decks.deck("title", None, "", [], ["op"], options=decks.OP_OPTIONS + decks.SOURCE_FIRST,
                             parts=False))[:3] == [0, 0, 1]


@pytest.mark.parametrize("log, refused", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n", True),
    ("Note: Starting source stepping\nNote: Source stepping completed\n", False),
])
def test_run_refuses_a_pseudo_transient_result(tmp_path, monkeypatch, log, refused):
    monkeypatch.setattr(spice, "run", lambda path, folder: (log + spice.END_MARK, 0.5))
    if refused:
        with pytest.raises(spice.SimulationError):
            decks.run(tmp_path, "deck", "deck\n")
    else:
        assert decks.run(tmp_path, "deck", "deck\n")[1] == 0.5
