import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "first_stage_tb.sp"
# the tests' own budget, whose numbers differ from the project's and from each other
BUDGET = Path(__file__).resolve().parent / "cases" / "interface_budget.sp"
FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$", re.M)

# IDEAL STAND-INS
# The receivers delay clk2p by 10 ps (ck2) and 20 ps (clk2out), and each output takes 1 ps more
# to mid-rail and each bridge up to one 2 ps step to see a crossing. The first stage samples d
# at the fall of ck2 plus 140 ps, 401 to 404 ps after the clk2p edge, and its window is exactly
# the 500 ps before that. It then shows the bits as the latch muxes do, so that the deck reads
# them at the same places.
STAND_INS = """
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-14 fall_delay=1e-14)
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-12 t_fall=2e-12)
.model flop d_dff(clk_delay=1e-14 set_delay=1e-14 reset_delay=1e-14 rise_delay=1e-14 fall_delay=1e-14)
.model gate_and d_and(rise_delay=1e-14 fall_delay=1e-14)
.model gate_or d_or(rise_delay=1e-14 fall_delay=1e-14)
.model gate_not d_inverter(rise_delay=1e-14 fall_delay=1e-14)
.model delay_clock d_buffer(rise_delay=10e-12 fall_delay=10e-12)
.model delay_out d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model not_clock d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model delay_sample d_buffer(rise_delay={sample_delay} fall_delay={sample_delay})
.param sample_delay=140e-12

.subckt clkrx inp inn outp outn outx vdd vss
Ain [inp] [in_d] threshold
Ap in_d outp_d delay_clock
An in_d outn_d not_clock
Ax in_d outx_d delay_out
Aout [outp_d outn_d outx_d] [outp outn outx] level
.ends

.subckt digital_mux a b ck out
Aa a ck null null held_a held_an flop
Ab b ck null null held_b held_bn flop
Ainv ck ckn gate_not
Aand_a [held_a ck] on_a gate_and
Aand_b [held_b ckn] on_b gate_and
Aor [on_a on_b] out gate_or
.ends

.subckt serializer_front d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss
Ain [d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4b] [q0 q1 q2 q3 q4 q5 q6 q7 c2 c4] threshold
Anot c2 c2n gate_not
Asample c2n s delay_sample
Af0 q0 s null null t0 n0 flop
Af1 q1 s null null t1 n1 flop
Af2 q2 s null null t2 n2 flop
Af3 q3 s null null t3 n3 flop
Af4 q4 s null null t4 n4 flop
Af5 q5 s null null t5 n5 flop
Af6 q6 s null null t6 n6 flop
Af7 q7 s null null t7 n7 flop
X04 t0 t4 c2 e04 digital_mux
X26 t2 t6 c2 e26 digital_mux
X15 t1 t5 c2 o15 digital_mux
X37 t3 t7 c2 o37 digital_mux
Xeven e04 e26 c4 ev digital_mux
Xodd o15 o37 c4 od digital_mux
Aout [e04 e26 o15 o37 ev od] [even04 even26 odd15 odd37 even odd] level
.ends

.subckt HB1xp67_ASAP7_75t_L VSS VDD A Y
Edrive drive 0 A 0 1
Rdrive drive Y 1k
Cdrive Y 0 10f
.ends
"""


def run_deck(tmp_path, vdd=0.7, extra="", front=STAND_INS):
    """The committed deck with the stand-ins in place of the circuit; its figures by name."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    if ".include $ROOT/spice/serializer.sp" not in body or ".include $ROOT/spice/interface.sp" not in body:
        raise AssertionError("the deck no longer includes the serializer and the budget")
    body = body.replace(".include $ROOT/spice/serializer.sp", front)
    body = body.replace(".include $ROOT/spice/interface.sp", f".include {BUDGET}")
    body = body.replace("\n.control\n", f"\n{extra}\n.control\n")
    head = f"first stage deck on ideal stand-ins\n.param vdd={vdd}\n.param rfac=1.0\n.param cfac=1.0\n.param wfac=1.0\n"
    deck = tmp_path / "first_stage.sp"
    deck.write_text(head + body + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {}
    for name, value in FIGURE.findall(proc.stdout):
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ideal"))


def test_window_of_an_ideal_flop_at_401_ps(ideal):
    assert ideal["first_stage_failures"] == 0
    assert ideal["first_stage_nominal_errors"] == 0
    # 6.25 ps bisection steps, a passing trial on each side
    assert 393 < ideal["latest_change_ps"] < 404.5
    assert -99.5 < ideal["earliest_change_ps"] < -89


def test_margins_at_the_typical_edges(ideal):
    assert ideal["edge_early_ps"] == pytest.approx(165)
    assert ideal["edge_late_ps"] == pytest.approx(265)
    assert ideal["setup_margin_late_ps"] == pytest.approx(ideal["latest_change_ps"] - 265)
    assert ideal["hold_margin_early_ps"] == pytest.approx(165 - ideal["earliest_change_ps"])
    assert ideal["setup_margin_early_ps"] == pytest.approx(ideal["latest_change_ps"] - 165)
    assert ideal["hold_margin_late_ps"] == pytest.approx(265 - ideal["earliest_change_ps"])


def test_clkrx_delay_inside_the_typical_budget(ideal):
    # 20 ps, 1 ps to mid-rail and up to two 2 ps bridge steps
    assert 20.5 < ideal["clkrx_delay_ps"] < 25.5
    # tt holds it between the fast 17 ps and the slow 31 ps
    assert ideal["clkrx_budget_margin_ps"] == pytest.approx(min(31 - ideal["clkrx_delay_ps"],
                                                               ideal["clkrx_delay_ps"] - 17))


def test_buffer_delay_measured_and_taken_out(ideal):
    # 1k into 10.15 fF: 7 ps to mid-rail
    assert 5 < ideal["buffer_rise_delay_ps"] < 9
    assert 5 < ideal["buffer_fall_delay_ps"] < 9


@pytest.mark.parametrize("vdd, early, late, margin", [
    (0.665, 210, 340, lambda d: 31 - d),
    (0.735, 120, 190, lambda d: d - 17),
])
def test_corner_class_picks_its_edges(tmp_path, vdd, early, late, margin):
    figures = run_deck(tmp_path, vdd=vdd)
    assert figures["edge_early_ps"] == pytest.approx(early)
    assert figures["edge_late_ps"] == pytest.approx(late)
    assert figures["clkrx_budget_margin_ps"] == pytest.approx(margin(figures["clkrx_delay_ps"]))
    assert 393 < figures["latest_change_ps"] < 404.5
    assert figures["setup_margin_late_ps"] == pytest.approx(figures["latest_change_ps"] - late)


def test_later_sampling_moves_the_window_later(tmp_path):
    figures = run_deck(tmp_path, front=STAND_INS.replace(".param sample_delay=140e-12", ".param sample_delay=190e-12"))
    assert figures["first_stage_failures"] == 0
    assert 443 < figures["latest_change_ps"] < 454.5
    assert -49.5 < figures["earliest_change_ps"] < -39


@pytest.mark.parametrize("pin", ["d3", "d6"])
def test_a_slow_pin_sets_the_window_on_either_input(tmp_path, ideal, pin):
    # 20 fF more on one pin: it crosses about 14 ps after the others, so the latest change
    # counts at the others and the earliest at it
    figures = run_deck(tmp_path, extra=f"Cslow {pin} 0 20f")
    assert figures["first_stage_failures"] == 0
    assert 372 < figures["latest_change_ps"] < ideal["latest_change_ps"] - 8
    assert ideal["earliest_change_ps"] + 8 < figures["earliest_change_ps"] < -70


def test_bracket_end_that_passes_fails_every_row(tmp_path):
    # sampling at 651 ps takes the late bracket end, 400 ps after nominal, as good
    figures = run_deck(tmp_path, front=STAND_INS.replace(".param sample_delay=140e-12", ".param sample_delay=390e-12"))
    assert figures["first_stage_failures"] > 0
    for name in ("setup_margin_late_ps", "hold_margin_early_ps", "setup_margin_early_ps", "hold_margin_late_ps"):
        assert figures[name] == -1000


def test_stuck_output_fails_every_row(tmp_path):
    stuck = STAND_INS.replace("Aout [e04 e26 o15 o37 ev od]", "Aout [e04 e04 e04 e04 ev ev]")
    figures = run_deck(tmp_path, front=stuck)
    assert figures["first_stage_nominal_errors"] > 0
    assert figures["setup_margin_late_ps"] == -1000
    assert figures["hold_margin_early_ps"] == -1000


def test_missing_clock_fails_every_row(tmp_path):
    figures = run_deck(tmp_path, front=STAND_INS.replace("Ain [d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4b]",
                                                         "Ain [d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2]"))
    assert figures["first_stage_failures"] > 0
    assert figures["setup_margin_late_ps"] == -1000
