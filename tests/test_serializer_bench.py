import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "serializer_tb.sp"
BUDGET = Path(__file__).resolve().parent / "cases" / "interface_budget.sp"
FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$", re.M)
INCLUDES = ["$ROOT/spice/interface.sp", "$ROOT/spice/clockpath.sp", "$ROOT/spice/serializer.sp",
            "$ROOT/build/codes/dcc108.sp", "$ROOT/bench/parts/receiver.sp"]

# IDEAL STAND-INS
# Every latch is an ideal flop on its clock's rise, and every mux shows its a bit while its
# clock is high. ck8 rises 91 ps after the bench clock and ck4 6 ps after it, so the 4 GHz bits
# change 85 ps before each ck8 edge and 40 ps after it. The delays of the latch pairs and of the
# three 8 GHz muxes are parameters, so that a test can plant a known skew.
STAND_INS = """
.param pair_odd=30p pair_even=40p mux_pre=20p mux_main=20p mux_post=20p main_stuck=0
.param lag_a=1e-14 lag_b=1e-14
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-14 fall_delay=1e-14)
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-12 t_fall=2e-12)
.model flop d_dff(clk_delay=1e-14 set_delay=1e-14 reset_delay=1e-14 rise_delay=1e-14 fall_delay=1e-14)
.model gate_and d_and(rise_delay=1e-14 fall_delay=1e-14)
.model gate_or d_or(rise_delay=1e-14 fall_delay=1e-14)
.model gate_not d_inverter(rise_delay=1e-14 fall_delay=1e-14)
.model late8 d_buffer(rise_delay=91e-12 fall_delay=91e-12)
.model late8_not d_inverter(rise_delay=91e-12 fall_delay=91e-12)
.model late d_buffer(rise_delay=6e-12 fall_delay=6e-12)
.model late_not d_inverter(rise_delay=6e-12 fall_delay=6e-12)
.model late_out d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model late_gate d_buffer(rise_delay=8e-12 fall_delay=8e-12)
.model late_gate_not d_inverter(rise_delay=8e-12 fall_delay=8e-12)
.model late_odd d_buffer(rise_delay={pair_odd} fall_delay={pair_odd})
.model late_even d_buffer(rise_delay={pair_even} fall_delay={pair_even})
.model late_pre d_buffer(rise_delay={mux_pre} fall_delay={mux_pre})
.model late_main d_buffer(rise_delay={mux_main} fall_delay={mux_main})
.model late_post d_buffer(rise_delay={mux_post} fall_delay={mux_post})
.model late_mux d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model lag_a d_buffer(rise_delay={lag_a} fall_delay={lag_a})
.model lag_b d_buffer(rise_delay={lag_b} fall_delay={lag_b})

.subckt clockpath clk8p clk8n clk4p clk4n clk2p clk2n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7
+ ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd vss
Ain [clk8p clk4p clk2p] [c8 c4 c2] threshold
A8 c8 t8 late8
A8n c8 n8 late8_not
A4 c4 t4 late
A4n c4 n4 late_not
A2 c2 t2 late
A2n c2 n2 late_not
Aout2 c2 o2 late_out
Aout [t8 n8 t4 n4 t2 n2 o2] [ck8 ck8b ck4 ck4b ck2 ck2b clk2out] level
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
X04 q0 q4 c2 e04 digital_mux
X26 q2 q6 c2 e26 digital_mux
X15 q1 q5 c2 o15 digital_mux
X37 q3 q7 c2 o37 digital_mux
Xeven e04 e26 c4 ev digital_mux
Xodd o15 o37 c4 od digital_mux
Aout [e04 e26 o15 o37 ev od] [even04 even26 odd15 odd37 even odd] level
.ends

.subckt serializer_back even odd ck8 ck8b dpre dmain dpost vdd vss
Ain [even odd ck8] [e o c8] threshold
Apair_odd o c8 null null ol oln flop
Apair_even e c8 null null el eln flop
Alate_odd ol old late_odd
Alate_even el eld late_even
Alate [old eld] [odd_late even_late] level
Aback [odd_late even_late] [olx elx] threshold
Xpre e o c8 p digital_mux
Xmain olx e c8 m digital_mux
Xpost elx olx c8 q digital_mux
Adpre p pd late_pre
Admain m md late_main
Adpost q qd late_post
Aout [pd md qd] [dpre dmain_free dpost] level
Bmain dmain 0 v={main_stuck ? 0 : v(dmain_free)}
.ends

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd vss
Xfront d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss serializer_front
Xback even odd ck8 ck8b dpre dmain dpost vdd vss serializer_back
.ends

.subckt latch_mux_hs a b ck ckb out vdd vss
Ain [a b ck] [ad bd cd] threshold
Aa ad al lag_a
Ab bd bl lag_b
Xmux al bl cd o digital_mux
Adelay o od late_mux
Aout [od] [out] level
.ends

.subckt latch_pair d ck ckb q vdd vss
Ain [d ck] [dd cd] threshold
Aflop dd cd null null qd qn flop
Aout [qd] [q] level
.ends

.subckt predriver in en poutp poutn noutp noutn vdd vss
Ain [in] [i] threshold
Ap i pp late_gate
Apn i pn late_gate_not
An i np late_gate
Ann i nn late_gate_not
Aout [pp pn np nn] [poutp poutn noutp noutn] level
.ends

.subckt bridge_unit pdp pdn ndp ndn txp txn pbias nbias vdd vss
Rp txp 0 1k
Rn txn 0 1k
.ends

.subckt rxload inp inn
Rp inp inn 100
.ends

Vcode_en en 0 {vdd}
"""
DCC_PINS = "\n".join(f"Vcode_dcc{k} dcc{k} 0 0" for k in range(8))


def run_deck(tmp_path, source=DECK, **params):
    """The committed deck on the stand-ins, with their parameters set; its figures by name."""
    lines = source.read_text().splitlines()
    body = "\n".join(lines[1:])
    for include in INCLUDES:
        line = f".include {include}"
        if line not in body:
            raise AssertionError(f"the deck no longer includes {include}")
        body = body.replace(line, "")
    body = body.replace("\n.control\n", f"\n.include {BUDGET}\n{STAND_INS}\n{DCC_PINS}\n"
                        + "".join(f".param {name}={value}\n" for name, value in params.items())
                        + ".control\n", 1)
    # XSPICE instances take no multiplier
    body = re.sub(r"(?m)^(X\S+ .*) m=\d+$", r"\1", body)
    head = ("serializer deck on ideal stand-ins\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n"
            ".param wfac=1.0\n")
    deck = Path(tmp_path).resolve() / "serializer.sp"
    deck.write_text(head + body + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=900)
    (tmp_path / "serializer.log").write_text(proc.stdout + proc.stderr)
    return {name: float(value) for name, value in FIGURE.findall(proc.stdout)}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    # the main tap 1.5 ps late, the post tap 2 ps early, the pairs 30 and 40 ps
    return run_deck(tmp_path_factory.mktemp("planted"), mux_main="21.5p", mux_post="18p")


def test_ideal_stages_send_every_bit(planted):
    assert planted["ser_measure_failures"] == 0
    assert planted["ser_bits_checked"] == 96
    assert planted["ser_errors"] == 0
    assert planted["ser_stage_errors_nominal"] == 0


def test_tap_skew_reads_the_planted_delays(planted):
    # the bridges see a crossing up to one 1 ps time step late
    assert planted["ser_main_skew"] == pytest.approx(1.5, abs=0.5)
    assert planted["ser_post_skew"] == pytest.approx(-2.0, abs=0.5)
    assert planted["ser_tap_skew"] == pytest.approx(2.0, abs=0.5)
    # the bench clock's 6 ps of UI mismatch, high time first
    assert 1.8 < planted["ser_main_duty"] < 3.5
    assert planted["ser_main_skew_max"] > planted["ser_main_skew"] + 1.8


def test_pair_delays_and_their_windows(planted):
    # each pair's output passes two bridges after ck8 crosses mid-rail, 2 to 5 ps
    assert 32 < planted["ser_pair_odd_delay"] < 35
    assert planted["ser_pair_even_delay"] - planted["ser_pair_odd_delay"] == pytest.approx(10, abs=0.5)
    # an ideal flop takes a change up to its edge: the last passing trials of the 6.25 to
    # 8.1 ps steps
    for side in "ab":
        assert 116 < planted[f"ser_late_{side}_latest"] <= 125
        assert 0 <= planted[f"ser_late_{side}_earliest"] < 8.5
    assert planted["ser_pair_odd_setup"] == pytest.approx(
        min(planted["ser_late_a_latest"], planted["ser_late_b_latest"]) - planted["ser_pair_odd_delay"], abs=0.01)
    assert planted["ser_pair_even_setup"] == pytest.approx(
        planted["ser_late_a_latest"] - planted["ser_pair_even_delay"], abs=0.01)
    assert planted["ser_pair_even_hold"] == pytest.approx(
        planted["ser_pair_even_delay"] - planted["ser_late_a_earliest"], abs=0.01)
    assert planted["ser_pair_even_setup"] < planted["ser_pair_odd_setup"]


@pytest.mark.parametrize("lag", ["a", "b"])
def test_pair_window_takes_the_later_input(tmp_path, lag):
    # a replica input that sees its bit 10 ps late takes a change 10 ps less late
    figures = run_deck(tmp_path, **{f"lag_{lag}": "10p"})
    other = "b" if lag == "a" else "a"
    assert figures[f"ser_late_{lag}_latest"] < figures[f"ser_late_{other}_latest"] - 5
    assert figures["ser_pair_odd_setup"] == pytest.approx(
        figures[f"ser_late_{lag}_latest"] - figures["ser_pair_odd_delay"], abs=0.01)
    assert figures["ser_pair_odd_hold"] == pytest.approx(
        figures["ser_pair_odd_delay"] - figures[f"ser_late_{other}_earliest"], abs=0.01)


def test_tap_skew_takes_the_worse_tap(tmp_path):
    figures = run_deck(tmp_path, mux_main="23p", mux_post="19p")
    assert figures["ser_main_skew"] == pytest.approx(3.0, abs=0.5)
    assert figures["ser_post_skew"] == pytest.approx(-1.0, abs=0.5)
    assert figures["ser_tap_skew"] == pytest.approx(figures["ser_main_skew"], abs=0.01)


def test_8g_margins_of_an_ideal_flop(planted):
    # the 4 GHz bits change 85 ps before ck8 and 40 ps after it, less a few ps of bridges,
    # in 6.25 ps steps
    assert 72 <= planted["ser_8g_setup"] <= 85
    assert 34 <= planted["ser_8g_hold"] <= 40
    for side in ("setup", "hold"):
        assert planted[f"ser_8g_{side}_bound"] - planted[f"ser_8g_{side}"] == pytest.approx(6.25)
    assert planted["ser_8g_fraction"] == pytest.approx(planted["ser_8g_hold"] / 125)
    # all three muxes take the same bits on the same edge, so all three fail together
    for side in ("setup", "hold"):
        for tap in ("pre", "main", "post"):
            assert planted[f"ser_8g_{side}_bound_errors_{tap}"] > 0


def test_stuck_main_tap_fails(tmp_path):
    figures = run_deck(tmp_path, main_stuck=1)
    assert figures["ser_errors"] > 0
    assert figures["ser_measure_failures"] > 0
    assert figures["ser_8g_setup"] == 0 and figures["ser_8g_hold"] == 0


def test_deck_without_the_slice_levels_is_refused(tmp_path):
    copy = tmp_path / "serializer_tb.sp"
    copy.write_text(DECK.read_text().replace(".include $ROOT/spice/serializer.sp\n", ""))
    with pytest.raises(AssertionError, match="serializer.sp"):
        run_deck(tmp_path, source=copy)
