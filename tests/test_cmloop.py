import math
import re
import subprocess

import pytest

from durbridge import driver_decks as decks

DECK = decks.ROOT / "bench" / "cmloop.sp"
POLE = 10e6

# A stand-in for the driver: the sense gates' signal comes back on both taps through one
# pole, with a low-frequency loop gain of gain0 at the reset codes, gain15 after the write of
# P = 15 and gainfull after that of the full codes, in the cmloop deck's sign
# (loop = -(tapp + tapn) / 2 / inject).
STAND_IN = """cmloop control section on a one-pole stand-in
vpost15 select_post15 0 0
vfull select_full 0 0
vinject inject 0 dc 0 ac 1
einput first 0 inject 0 1
rpole first pole 1k
cpole pole 0 {capacitance:.6e}
bgain gain 0 v = {gain0} + ({gain15} - ({gain0}))*v(select_post15) + ({gainfull} - ({gain0}))*v(select_full)
btapp tapp 0 v = -v(gain)*v(pole)
btapn tapn 0 v = -v(gain)*v(pole)
"""
STATES = ("post0", "post15", "full")


def control_section():
    text = DECK.read_text()
    start, end = text.index("\n.control"), text.index("\n.endc")
    return text[start + 1:end + len("\n.endc")]


def run_loop(folder, gain0, gain15, gainfull):
    deck = folder / "loop.sp"
    deck.write_text(STAND_IN.format(capacitance=1 / (2 * math.pi * 1e3 * POLE), gain0=gain0, gain15=gain15,
                                    gainfull=gainfull)
                    + control_section() + "\n.end\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "error" not in proc.stdout.lower()
    figures = {}
    for line in proc.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+=\s+(\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, proc.stdout


def one_pole_crossover(gain):
    return POLE * math.sqrt(gain ** 2 - 1)


@pytest.mark.parametrize("gains", [(12.0, 0.5, 20.0), (0.5, 20.0, 12.0), (20.0, 12.0, 0.5)])
def test_loop_gain_and_margin_of_a_one_pole_loop(tmp_path, gains):
    figures, log = run_loop(tmp_path, *gains)
    for state, gain in zip(STATES, gains):
        assert figures[f"{state}_loop_gain_1khz"] == pytest.approx(gain, rel=0.005)
        if gain > 1:
            assert figures[f"{state}_loop_crossover_mhz"] == pytest.approx(one_pole_crossover(gain) / 1e6,
                                                                           rel=0.02)
            expected = 180 - math.degrees(math.atan(one_pole_crossover(gain) / POLE))
            assert figures[f"{state}_loop_phase_margin_deg"] == pytest.approx(expected, abs=1.0)
        else:
            # no crossover: no margin is printed, and none is carried over from another state
            assert f"{state}_loop_crossover_mhz" not in figures
            assert f"{state}_loop_phase_margin_deg" not in figures
            assert f"{state}: the loop gain does not fall through 0 dB" in log


def test_loop_of_the_wrong_sign_reads_negative(tmp_path):
    figures, _ = run_loop(tmp_path, -12.0, -0.5, -20.0)
    assert figures["post0_loop_gain_1khz"] == pytest.approx(-12.0, rel=0.005)
    assert figures["post15_loop_gain_1khz"] == pytest.approx(-0.5, rel=0.005)
    assert figures["full_loop_gain_1khz"] == pytest.approx(-20.0, rel=0.005)
    # the magnitude alone can't tell the sign
    assert figures["post0_loop_dc_gain_db"] == pytest.approx(20 * math.log10(12), abs=0.05)


def test_a_deck_without_its_probe_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("no taps\nvpost15 select_post15 0 0\nvfull select_full 0 0\n"
                    "vinject inject 0 dc 0 ac 1\nr1 inject 0 1k\n"
                    + control_section() + "\n.end\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert "error" in (proc.stdout + proc.stderr).lower()
    assert not re.search(r"post0_loop_gain_1khz = \S", proc.stdout)
