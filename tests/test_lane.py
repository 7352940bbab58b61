from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from durbridge import lane, netlist
from durbridge.measure import MeasureError
from durbridge.prbs import prbs7
from waveforms import clock, nrz, ramp_raw

UI = lane.UI
VDD = 0.7


def synthetic_run(amplitude=0.1, latency=2.0e-9, done_at=12.6e-9, stop=None, supply=5e-3, flip=None,
                  restart_at=None, extra_break=None, extra_edge=None, cm_slope=0.0, post_at=4.6e-9):
    """Waveforms shaped like a lane run: words on d0..d7 at each clk2 rise, the stream
    restarting from the seed at restart_at and reaching the receiver 'latency' after its
    word was sampled."""
    plan = lane.Plan(post_code=8, dcc_code=128)
    stop = plan.stop if stop is None else stop
    restart_at = done_at + 0.5e-9 if restart_at is None else restart_at
    step = 0.5e-12
    t = np.arange(0, stop, step)
    t2, clk2 = clock(500e-12, 250e-12, int(stop / 500e-12) + 2, step=step, start=100e-12)
    clk2 = np.interp(t, t2, clk2)
    strobes = 100e-12 + 500e-12 * np.arange(int(stop / 500e-12) + 1)
    first_word = int(np.searchsorted(strobes, 2.0e-9))
    restart_word = int(np.searchsorted(strobes, restart_at))
    before = prbs7(8 * (restart_word - first_word), seed=[1, 0, 1, 1, 0, 0, 1])
    after = prbs7(8 * (strobes.size - restart_word))
    bits = np.concatenate([np.zeros(8 * first_word, dtype=np.int8), before, after])
    if extra_break is not None:
        bits[extra_break] ^= 1
    data = {"time": t, "v(clk2p)": clk2, "v(clk2out)": clk2}
    words = bits.reshape(-1, 8)
    for pin in range(8):
        # each word is valid from 200 ps before its strobe to 200 ps after
        level = np.zeros_like(t)
        for k, when in enumerate(strobes):
            level[(t >= when - 200e-12) & (t < when + 200e-12)] = words[k, pin] * VDD
        data[f"v(d{pin})"] = level
    for name in lane.CODES:
        data[f"v({name})"] = np.zeros_like(t)
    data["v(post3)"] = np.where(t > post_at, VDD, 0.0)
    data["v(l_done)"] = np.where(t > done_at, VDD, 0.0)
    # the logic's seen output toggles 5 ps after each clk2out rise
    rises = 100e-12 + 500e-12 * np.arange(int(stop / 500e-12) + 2) + 5e-12
    if extra_edge is not None:
        rises = np.sort(np.append(rises, extra_edge))
    data["v(l_seen)"] = VDD * (np.searchsorted(rises, t) % 2)
    rx_bits = bits.copy()
    if flip is not None:
        rx_bits[flip] ^= 1
    first = strobes[0] + latency
    tr, vr = nrz(rx_bits, UI, amplitude=amplitude, start=first, step=step)
    data["v(rxp)"] = np.interp(t, tr, vr, left=vr[0], right=vr[-1]) / 2
    data["v(rxn)"] = -data["v(rxp)"]
    tt_, vt = nrz(rx_bits, UI, amplitude=0.2, start=first - 1.4e-9, step=step)
    cm = 0.35 + cm_slope * t
    data["v(txp)"] = cm + np.interp(t, tt_, vt, left=vt[0], right=vt[-1]) / 2
    data["v(txn)"] = cm - np.interp(t, tt_, vt, left=vt[0], right=vt[-1]) / 2
    t8, c8 = clock(125e-12, 65.5e-12, int(stop / 125e-12) + 2, step=step, start=100e-12)
    data["v(clk8p_src)"] = np.interp(t, t8, c8)
    for net, share in SHARES.items():
        data[f"i({net})"] = np.full_like(t, -supply * share)
    return plan, data


# shares of the supply current, the slice's own vdd pin last
SHARES = {"vdd_clock_receivers": 0.08, "vdd_dcc_buffer": 0.05, "vdd_serializer": 0.22, "vdd_predrivers": 0.14,
          "vdd_driver": 0.46, "vdd_detector": 0.03, "vdd": 0.02}


@pytest.fixture(scope="module")
def clean():
    plan, data = synthetic_run()
    return lane.analyse(data, plan, VDD, cpu_seconds=100.0).figures


def test_clean_run_figures(clean):
    assert clean["prbs_errors"] == 0
    assert clean["prbs_bits"] == 127
    assert clean["eye_height_mv"] == pytest.approx(200, rel=0.02)
    assert clean["eye_width_ui"] > 0.8
    assert clean["latency_ns"] == pytest.approx(2.0, abs=0.07)
    assert clean["injected_ui_mismatch_ps"] == pytest.approx(6.0, abs=0.1)
    assert clean["ui_mismatch_ps"] == pytest.approx(0.0, abs=0.1)
    assert clean["energy_pj_per_bit"] == pytest.approx(5e-3 * VDD / 16e9 * 1e12, rel=1e-3)
    assert clean["energy_driver_pj_per_bit"] == pytest.approx(0.46 * 5e-3 * VDD / 16e9 * 1e12, rel=1e-3)
    assert clean["energy_unassigned_pj_per_bit"] == pytest.approx(0.02 * 5e-3 * VDD / 16e9 * 1e12, rel=1e-3)
    assert clean["energy_block_sum_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert clean["last_write_ns"] == pytest.approx(12.6, abs=0.01)
    assert clean["last_bias_event_ns"] == pytest.approx(4.6, abs=0.01)
    # the restart breaks the pattern at the first word read from 13.1 ns, a clk2 rise
    assert 13.1 <= clean["restart_ns"] <= 13.1 + 7 * 0.0625 + 1e-6
    assert clean["window_start_ns"] == pytest.approx(clean["restart_ns"] + 3.5 + UI * 1e9, abs=0.01)
    assert clean["stream_breaks"] == 0
    assert clean["clk2out_rises"] == clean["clk2g_edges_taken"] > 40
    assert clean["cm_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert clean["cm_mean_mv"] == pytest.approx(350.0, abs=0.01)
    assert clean["cm_ac_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert clean["cm_ac_rms_mv"] == pytest.approx(0.0, abs=1e-6)


def test_window_waits_for_the_driver_to_settle_after_a_late_bias_write():
    plan, data = synthetic_run(post_at=11.0e-9, stop=32e-9)
    figures = lane.analyse(data, plan, VDD, 100.0).figures
    assert figures["window_start_ns"] == pytest.approx(11.0 + 8.0 + 3.5 + UI * 1e9, abs=0.01)


@pytest.mark.parametrize("slope", [1e-3 / 1e-9, -0.5e-3 / 1e-9])
def test_common_mode_drift_over_the_window(slope):
    # the pad window spans the 127 compared UI
    plan, data = synthetic_run(cm_slope=slope)
    figures = lane.analyse(data, plan, VDD, 100.0).figures
    assert figures["cm_drift_mv"] == pytest.approx(abs(slope) * 127 * UI * 1e3, rel=0.01)
    assert figures["cm_period_drift_mv"] == pytest.approx(abs(slope) * 127 * UI * 1e3, rel=0.01)


@pytest.mark.parametrize("slope", [0.0, 0.25e-3 / 1e-9])
def test_wander_about_the_line_is_not_drift(slope):
    # a 1.5 mV wander even about the window's middle has no share in the fitted line
    t = np.arange(0, 11e-9, 1e-12)
    cm = 0.35 + slope * t + 1.5e-3 * np.cos(2 * np.pi * (t - 5e-9) / 1e-9)
    pp, drift, mean, over_period = lane.common_mode({"time": t, "v(txp)": cm, "v(txn)": cm}, 1e-9, 9e-9)
    assert drift == pytest.approx(slope * 8e-9, abs=2e-5)
    assert over_period == pytest.approx(slope * 8e-9, abs=2e-5)
    assert pp == pytest.approx(3.0e-3, rel=0.01) if slope == 0 else pp > 3.0e-3
    assert mean == pytest.approx(0.35 + slope * 5e-9, abs=1e-5)


@pytest.mark.parametrize("slope", [0.0, 0.5e-3 / 1e-9, -0.5e-3 / 1e-9])
def test_ac_common_mode_about_its_line(slope):
    # 1 mV of cosine, even about the window's middle, on a drifting line: 2 mV peak to peak
    # and 0.707 mV rms, whatever the drift
    t = np.concatenate([np.arange(0, 4e-9, 0.1e-12), np.arange(4e-9, 11e-9, 2e-12)])
    cm = 0.35 + slope * t + 1e-3 * np.cos(2 * np.pi * (t - 5e-9) / (8 * UI))
    pp, rms = lane.ac_common_mode({"time": t, "v(txp)": cm + 0.1, "v(txn)": cm - 0.1}, 1e-9, 9e-9)
    assert pp == pytest.approx(2e-3, rel=0.01)
    assert rms == pytest.approx(1e-3 / np.sqrt(2), rel=0.01)


def test_ac_common_mode_of_too_short_a_window_fails():
    t = np.arange(0, 10e-9, 1e-12)
    data = {"time": t, "v(txp)": np.full_like(t, 0.35), "v(txn)": np.full_like(t, 0.35)}
    with pytest.raises(MeasureError):
        lane.ac_common_mode(data, 2e-9, 2.005e-9)


def leaning_pattern(t, period, slope):
    """A 2 mV sawtooth that repeats every period, leaning one way within it, on a line."""
    return 0.35 + slope * t + 2e-3 * ((t / period) % 1.0)


@pytest.mark.parametrize("slope", [0.0, 0.2e-3 / 1e-9, -0.3e-3 / 1e-9])
def test_a_pattern_that_leans_within_its_period_is_no_drift_over_the_period(slope):
    period = 127 * UI
    t = np.arange(0, 3 * period, 0.5e-12)
    cm = leaning_pattern(t, period, slope)
    start = period + 0.1 * UI
    pp, line, mean, over_period = lane.common_mode({"time": t, "v(txp)": cm + 0.1, "v(txn)": cm - 0.1},
                                                   start, start + period)
    assert over_period == pytest.approx(abs(slope) * period, abs=2e-6)
    # the line takes in the sawtooth's lean, about 2 mV whatever the drift
    assert line == pytest.approx(abs(2e-3 + slope * period), abs=0.1e-3)


def test_drift_with_the_pads_swapped_reads_the_same():
    period = 127 * UI
    t = np.arange(0, 3 * period, 0.5e-12)
    cm = leaning_pattern(t, period, 0.2e-3 / 1e-9)
    differential = 0.1 * np.sign(np.sin(2 * np.pi * t / (2 * UI)))
    one = lane.common_mode({"time": t, "v(txp)": cm + differential, "v(txn)": cm - differential}, 1e-9, 1e-9 + period)
    other = lane.common_mode({"time": t, "v(txp)": cm - differential, "v(txn)": cm + differential}, 1e-9, 1e-9 + period)
    assert one == pytest.approx(other, abs=1e-9)


def test_common_mode_window_too_short_fails():
    t = np.arange(0, 10e-9, 1e-12)
    data = {"time": t, "v(txp)": np.full_like(t, 0.35), "v(txn)": np.full_like(t, 0.35)}
    with pytest.raises(MeasureError):
        lane.common_mode(data, 2e-9, 2.005e-9)


def test_common_mode_without_16_ui_after_the_window_fails():
    t = np.arange(0, 10e-9, 1e-12)
    data = {"time": t, "v(txp)": np.full_like(t, 0.35), "v(txn)": np.full_like(t, 0.35)}
    with pytest.raises(MeasureError, match="16 UI after the window"):
        lane.common_mode(data, 1e-9, t[-1] - 15 * UI)


def test_extra_clock_edge_taken_by_the_logic_fails():
    plan, data = synthetic_run(extra_edge=7.3e-9)
    with pytest.raises(MeasureError, match="clk2g edges"):
        lane.analyse(data, plan, VDD, 100.0)


def test_pattern_break_after_the_restart_fails():
    plan, data = synthetic_run(extra_break=8 * 40 + 3)
    with pytest.raises(MeasureError, match="breaks 3 times"):
        lane.analyse(data, plan, VDD, 100.0)


def test_restart_that_reaches_the_pins_late_fails():
    plan, data = synthetic_run(restart_at=15.6e-9)
    with pytest.raises(MeasureError, match="after the last write"):
        lane.analyse(data, plan, VDD, 100.0)


def test_stream_breaks_known_answer():
    bits = prbs7(60)
    assert lane.stream_breaks(bits).size == 0
    broken = bits.copy()
    broken[30] ^= 1
    # the flipped bit breaks its own check and those of the bits 6 and 7 after it
    assert list(lane.stream_breaks(broken)) == [30, 36, 37]
    with pytest.raises(MeasureError):
        lane.stream_breaks(bits[:7])


def test_halved_amplitude_halves_the_eye(clean):
    plan, data = synthetic_run(amplitude=0.05)
    figures = lane.analyse(data, plan, VDD, 100.0).figures
    assert figures["eye_height_mv"] == pytest.approx(clean["eye_height_mv"] / 2, rel=0.02)


def test_flipped_bit_in_the_window_is_an_error():
    plan, data = synthetic_run(flip=np.arange(300, 301))
    figures = lane.analyse(data, plan, VDD, 100.0).figures
    assert figures["prbs_errors"] == 1


@pytest.mark.parametrize("case", [
    {"done_at": 15e-9},    # a late write leaves too few bits
    {"latency": 3.0e-9},   # a slow path opens the window before the write arrived
    {"stop": 20e-9},       # a short record
])
def test_runs_that_cannot_be_judged_fail(case):
    plan, data = synthetic_run(**case)
    with pytest.raises(MeasureError):
        lane.analyse(data, plan, VDD, 100.0)


def test_missing_done_fails():
    plan, data = synthetic_run()
    data["v(l_done)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        lane.analyse(data, plan, VDD, 100.0)


# DECK

def test_deck_orders_host_pins_and_inverts_reset_ones():
    plan = lane.Plan(pre_code=3, post_code=11, tail_code=2, dcc_code=150)
    text = lane.deck(plan, "header.spice", "* cells", "* levels", "* parts", VDD)
    host = next(line for line in text.splitlines() if line.startswith("ahost"))
    outputs = host.split("[")[2].split("]")[0].split()
    # {d, pre, post, tail, cm, dcc, en, swap, strobe, seen, done, wclk}, most significant first
    assert outputs[:11] == ["h_d7", "h_d6", "h_d5", "h_d4", "h_d3", "h_d2", "h_d1", "h_d0",
                            "h_pre2", "h_pre1", "h_pre0"]
    assert outputs[11:19] == ["h_post4", "h_post3", "h_post2", "h_post1", "h_post0", "h_tail2", "h_tail1", "h_tail0"]
    assert outputs[-3:] == ["h_en", "h_seen", "h_done"]
    assert len(outputs) == 32
    # the idle loop's controls reach the slice low through the kit buffers
    lines = text.splitlines()
    for name in ("swap", "strobe"):
        assert f"vloop_{name} l_{name} 0 0" in lines
        assert f"xb_{name} 0 vddl l_{name} {name} {lane.KIT_BUFFER}" in lines
    bridge = next(line for line in text.splitlines() if line.startswith(".model tohost"))
    assert "in_low=0.3500 in_high=0.3500" in bridge
    inverted = next(line for line in text.splitlines() if line.startswith("ainv"))
    assert set(inverted.split("[")[1].split("]")[0].split()) == {"h_tail2", "h_cm0", "h_dcc7", "h_en"}
    assert all(arg in text for arg in ('"+pre=3"', '"+post=11"', '"+tail=2"', '"+dcc=150"'))
    slice_line = next(line for line in text.splitlines() if line.startswith("xslice"))
    assert slice_line.split()[1:8] == ["clk8p", "clk8n", "clk4p", "clk4n", "clk2p", "clk2n", "iref"]


def test_deck_opens_the_logic_image_from_its_own_folder():
    # ngspice lowercases sim_args, so an absolute path into a checkout such as /work/relA
    # named a file that did not exist and the host never ran
    text = lane.deck(lane.Plan(post_code=8, dcc_code=128), "header.spice", "* cells", "* levels", "* parts", VDD)
    model = next(line for line in text.splitlines() if line.startswith(".model host"))
    assert 'sim_args=["lane_logic.vvp" ' in model
    assert model == model.lower()


def test_deck_gives_a_guess_as_nodesets_without_holding_driven_nodes():
    plan = lane.Plan(post_code=8, dcc_code=90)
    guess = {"xslice.xdriver.pmain": 0.435, "txp": 0.349, "vdd": 0.7, "rst_src": 0.0, "l_en": 0.7}
    text = lane.deck(plan, "header.spice", "* cells", "* levels", "* parts", VDD, analysis="op", guess=guess)
    sets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert sets == [".nodeset v(xslice.xdriver.pmain)=0.435", ".nodeset v(txp)=0.349", ".nodeset v(vdd)=0.7"]
    assert " klu" not in text
    plain = lane.deck(plan, "header.spice", "* cells", "* levels", "* parts", VDD)
    assert ".nodeset " not in plain and " klu" in plain
    # from scratch, the comparator's latch starts from a decided state
    scratch = lane.deck(plan, "header.spice", "* cells", "* levels", "* parts", VDD, analysis="op")
    assert "v(xslice.xcompare.q)=0" in scratch and " klu" not in scratch


def test_deck_starts_from_a_given_state_without_holding_driven_nodes():
    plan = lane.Plan(post_code=8, dcc_code=90)
    start = {"xslice.xdriver.pmain": 0.435, "txp": 0.349, "vdd": 0.7, "rst_src": 0.0, "l_en": 0.7}
    text = lane.deck(plan, "header.spice", "* cells", "* levels", "* parts", VDD, start=start)
    sets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert sets == [".nodeset v(xslice.xdriver.pmain)=0.435", ".nodeset v(txp)=0.349", ".nodeset v(vdd)=0.7"]
    # the transient's own operating point is Newton from the solution, not uic
    lines = text.splitlines()
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran"))
    assert not lines[tran].endswith(" uic") and ".ic " not in text
    assert lane.FROM_NODESETS in lines[:tran]


def test_operating_point_deck_prints_every_node_and_runs_no_transient():
    plan = lane.Plan(post_code=8, dcc_code=90)
    lines = lane.deck(plan, "h.spice", "* c", "* l", "* p", VDD, analysis="op").splitlines()
    assert "op" in lines and "print all > start.txt" in lines
    assert not any(line.startswith("tran") or line.startswith("wrdata") for line in lines)


def test_warm_header_moves_only_the_temperature():
    header = "* ss_cold\n.include models.pm\n.temp -40\n.param vdd=0.665\n"
    warm = lane.warm_header(header).splitlines()
    assert warm == ["* ss_cold", ".include models.pm", ".temp 25", ".param vdd=0.665"]


@pytest.mark.parametrize("header", ["* none\n.param vdd=0.7\n", ".temp 25\n.temp -40\n"])
def test_warm_header_needs_exactly_one_temperature(header):
    with pytest.raises(lane.spice.SimulationError):
        lane.warm_header(header)


def test_read_operating_point_takes_nodes_and_leaves_branches(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("vdd#branch = -4.1e-03\nxslice.xdriver.pmain = 4.35e-01\n\ntxp = 3.49e-01\n"
                    "n.xslice.xdriver.xtail.ninv3p#di = 1.0e-02\n")
    assert lane.spice.read_operating_point(path) == {"xslice.xdriver.pmain": 0.435, "txp": 0.349}


@pytest.mark.parametrize("text", ["txp 0.349\n", "txp = high\n", "vdd#branch = 1e-3\n", ""])
def test_read_operating_point_fails_on_garbled_or_empty_output(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(lane.spice.SimulationError):
        lane.spice.read_operating_point(path)


def test_read_operating_point_fails_without_its_file(tmp_path):
    with pytest.raises(lane.spice.SimulationError):
        lane.spice.read_operating_point(tmp_path / "start.txt")


def fake_ngspice(monkeypatch, fail=None, log="log"):
    """spice.run stand-in: op runs write start.txt; the run named fail fails; every run
    costs 10 s."""
    runs = []

    def run(path, folder, watch=None):
        runs.append(Path(path).name)
        (Path(folder) / (Path(path).stem + ".log")).write_text(log)
        text = Path(path).read_text()
        if Path(path).name == fail:
            error = lane.spice.SimulationError("ngspice exited with 1")
            error.cpu, error.log = 10.0, "Error: The operating point could not be simulated successfully."
            raise error
        if Path(path).name == "lane_op25.sp":
            assert ".temp 25" in (Path(folder) / "header_warm.spice").read_text()
            assert lane.WARM_START in text and "v(xslice.xcompare.q)=0" in text
            (Path(folder) / "start.txt").write_text("txp = 3.5e-01\nvdd#branch = -4e-03\n")
        elif Path(path).name == "lane_op.sp":
            assert lane.FROM_NODESETS in text and ".nodeset v(txp)=0.35" in text
            (Path(folder) / "start.txt").write_text("txp = 3.3e-01\nvdd#branch = -4e-03\n")
        return log, 10.0

    monkeypatch.setattr(lane.spice, "run", run)
    return runs


def corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=0.665\n")
    return header


def test_transient_starts_from_the_corner_operating_point(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch)
    cpu = lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                        0.665, tmp_path)
    assert cpu == 30.0
    assert runs == ["lane_op25.sp", "lane_op.sp", "lane.sp"]
    assert " klu" not in (tmp_path / "lane_op.sp").read_text()
    final = (tmp_path / "lane.sp").read_text()
    assert ".nodeset v(txp)=0.33" in final and " uic" not in final and " klu" in final and ".ic " not in final


@pytest.mark.parametrize("fail", ["lane_op25.sp", "lane_op.sp"])
def test_failed_operating_point_fails_the_lane(tmp_path, monkeypatch, fail):
    runs = fake_ngspice(monkeypatch, fail=fail)
    with pytest.raises(lane.spice.SimulationError):
        lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                      0.665, tmp_path)
    assert "lane.sp" not in runs


def test_decided_lays_the_latch_over_the_solution_and_adds_no_node():
    solution = {"xslice.xcompare.q": 0.36, "xslice.xcompare.qb": 0.36, "txp": 0.33}
    start = lane.decided(solution, 0.7)
    assert start == {"xslice.xcompare.q": 0.0, "xslice.xcompare.qb": 0.7, "txp": 0.33}
    assert solution["xslice.xcompare.q"] == 0.36
    assert lane.decided({"txp": 0.33}, 0.7) == {"txp": 0.33}


def test_corner_operating_point_starts_with_the_latch_decided(tmp_path, monkeypatch):
    def run(path, folder, watch=None):
        metastable = "txp = 3.5e-01\nxslice.xcompare.q = 3.6e-01\nxslice.xcompare.qb = 3.6e-01\n"
        (Path(folder) / "start.txt").write_text(metastable)
        return "log", 10.0

    monkeypatch.setattr(lane.spice, "run", run)
    lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                  0.665, tmp_path)
    corner = (tmp_path / "lane_op.sp").read_text()
    assert ".nodeset v(xslice.xcompare.q)=0\n" in corner and ".nodeset v(xslice.xcompare.qb)=0.665" in corner
    assert ".nodeset v(txp)=0.35" in corner


def test_operating_point_from_the_pseudo_transient_is_refused(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, log="Note: Transient op started\n")
    with pytest.raises(lane.spice.SimulationError, match="pseudo-transient"):
        lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                      0.665, tmp_path)


def test_transient_whose_own_operating_point_came_from_the_pseudo_transient_is_refused(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch)
    faked = lane.spice.run

    def run(path, folder, watch=None):
        log, cpu = faked(path, folder)
        return (log + "\nNote: Transient op started\n" if Path(path).name == "lane.sp" else log), cpu

    monkeypatch.setattr(lane.spice, "run", run)
    with pytest.raises(lane.spice.SimulationError, match="lane.sp: the operating point came from the pseudo-transient"):
        lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                      0.665, tmp_path)
    assert runs == ["lane_op25.sp", "lane_op.sp", "lane.sp"]


def test_bench_clock_carries_the_injected_mismatch():
    plan = lane.Plan(post_code=0, dcc_code=128)
    lines = lane.clock_sources(plan, VDD)
    clk8p = next(line for line in lines if line.startswith("vclk8p"))
    values = clk8p.split("pulse(")[1].rstrip(")").split()
    edge, width, period = float(values[3]), float(values[5]), float(values[6])
    assert width + edge == pytest.approx(62.5e-12 + 3e-12)
    assert period == pytest.approx(125e-12)


# ENERGY BY BLOCK

def current_record(currents, stop=10e-9, step=1e-12):
    """Supply currents as ngspice reports them (negated), each a level or a function of time, A."""
    t = np.arange(0, stop + step / 2, step)
    data = {"time": t}
    for net, current in currents.items():
        data[f"i({net})"] = -(current(t) if callable(current) else np.full_like(t, current))
    return data


def block_currents(**changes):
    currents = {"vdd_clock_receivers": 0.4e-3, "vdd_dcc_buffer": 0.3e-3, "vdd_serializer": 1.2e-3,
                "vdd_predrivers": 0.8e-3, "vdd_driver": 4.0e-3, "vdd_detector": 0.1e-3, "vdd": 0.0}
    currents.update(changes)
    return currents


def pj(current):
    return current * VDD / 16e9 * 1e12


def test_block_energy_known_answer():
    # the driver's current is 4 mA inside the window and 8 mA outside it
    driver = lambda t: np.where((t >= 2e-9) & (t <= 8e-9), 4.0e-3, 8.0e-3)
    figures = lane.block_energy(current_record(block_currents(vdd_driver=driver, vdd=0.1e-3)), VDD, 2e-9, 8e-9)
    assert figures["energy_clock_receivers_pj_per_bit"] == pytest.approx(pj(0.4e-3), rel=1e-6)
    assert figures["energy_dcc_buffer_pj_per_bit"] == pytest.approx(pj(0.3e-3), rel=1e-6)
    assert figures["energy_serializer_pj_per_bit"] == pytest.approx(pj(1.2e-3), rel=1e-6)
    assert figures["energy_predrivers_pj_per_bit"] == pytest.approx(pj(0.8e-3), rel=1e-6)
    assert figures["energy_driver_pj_per_bit"] == pytest.approx(pj(4.0e-3), rel=1e-3)
    assert figures["energy_detector_pj_per_bit"] == pytest.approx(pj(0.1e-3), rel=1e-6)
    assert figures["energy_unassigned_pj_per_bit"] == pytest.approx(pj(0.1e-3), rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(pj(6.9e-3), rel=1e-3)
    assert figures["energy_block_sum_error_pct"] == pytest.approx(100 * 0.1 / 6.9, rel=1e-3)


def test_swapped_blocks_show_in_their_figures():
    straight = lane.block_energy(current_record(block_currents()), VDD, 2e-9, 8e-9)
    swapped = lane.block_energy(current_record(block_currents(vdd_serializer=4.0e-3, vdd_driver=1.2e-3)),
                                VDD, 2e-9, 8e-9)
    assert swapped["energy_serializer_pj_per_bit"] == pytest.approx(straight["energy_driver_pj_per_bit"])
    assert swapped["energy_driver_pj_per_bit"] == pytest.approx(straight["energy_serializer_pj_per_bit"])
    assert swapped["energy_driver_pj_per_bit"] < 0.5 * straight["energy_driver_pj_per_bit"]
    assert swapped["energy_pj_per_bit"] == pytest.approx(straight["energy_pj_per_bit"])
    assert straight["energy_block_sum_error_pct"] == 0


@pytest.mark.parametrize("unassigned", [0.5e-3, -0.5e-3])
def test_unassigned_current_counts_in_the_total_and_the_error(unassigned):
    figures = lane.block_energy(current_record(block_currents(vdd=unassigned)), VDD, 2e-9, 8e-9)
    assert figures["energy_unassigned_pj_per_bit"] == pytest.approx(pj(unassigned), rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(pj(6.8e-3 + unassigned), rel=1e-6)
    assert figures["energy_block_sum_error_pct"] == pytest.approx(100 * 0.5 / (6.8 + unassigned * 1e3), rel=1e-6)


def test_block_energy_without_a_block_current_fails():
    currents = block_currents()
    del currents["vdd_detector"]
    with pytest.raises(MeasureError, match="vdd_detector"):
        lane.block_energy(current_record(currents), VDD, 2e-9, 8e-9)


def test_block_that_delivers_no_charge_fails():
    with pytest.raises(MeasureError, match="vdd_predrivers"):
        lane.block_energy(current_record(block_currents(vdd_predrivers=-1e-6)), VDD, 2e-9, 8e-9)


def test_energy_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        lane.block_energy(current_record(block_currents()), VDD, 2e-9, 12e-9)


def test_deck_feeds_and_saves_every_block_supply():
    plan = lane.Plan(post_code=8, dcc_code=90)
    _, levels = lane.slice_netlist(lane.ROOT / "build/cells/predriver.spice", blocks=lane.SUPPLY_BLOCKS)
    lines = lane.deck(plan, "h", "", levels, "", VDD).splitlines()
    pins = next(line for line in lines if line.startswith("xslice")).split()[1:-1]
    saved = next(line for line in lines if line.startswith("save ")).split()
    for net in lane.BLOCK_SUPPLIES:
        assert net in pins
        assert f"{net} {net} 0 {VDD}" in lines
        assert f"i({net})" in saved
    assert "i(vdd)" in saved and f"vdd vdd 0 {VDD}" in lines
    # the supply ramp sweeps vdd alone, so the blocks follow it
    ramp = lane.deck(plan, "h", "", levels, "", VDD, analysis="ramp").splitlines()
    assert all(f"{net} {net} vdd 0" in ramp for net in lane.BLOCK_SUPPLIES)


def test_slice_netlist_puts_each_block_on_its_supply_after_the_merge(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((lane.ROOT / f"build/cells/{name}.spice").read_text() for name in lane.MERGEABLE))
    _, levels = lane.slice_netlist(cells, blocks=lane.SUPPLY_BLOCKS)
    subckts = netlist.read_subckts(levels)
    core = {line.split()[0]: line.split() for line in subckts["driver_core"].lines if line[0] in "xX"}
    # the four main predrivers and the 32 main units still merge, on their block's supply
    assert core["xpremain0"][-1] == "predriver_x4" and core["xpremain0"][-3] == "vdd_predrivers"
    assert core["xmain0"][-1] == "bridge_unit_x32" and core["xmain0"][-3] == "vdd_driver"
    assert core["xtail"][-3] == core["xcmfb"][-3] == core["xcmref"][-3] == "vdd_driver"
    assert "xpremain1" not in core and "xmain31" not in core
    assert netlist.leaves_on(levels, "txslice", "vdd") == []
    assert netlist.leaves_on(levels, "txslice", "vdd_serializer") == [
        "xserial.Xfront.Xmux04", "xserial.Xfront.Xmux26", "xserial.Xfront.Xmux15", "xserial.Xfront.Xmux37",
        "xserial.Xfront.Xeven", "xserial.Xfront.Xodd", "xserial.Xback.Xdelayodd", "xserial.Xback.Xdelayeven",
        "xserial.Xback.Xpre", "xserial.Xback.Xmain", "xserial.Xback.Xpost"]
    assert netlist.leaves_on(levels, "txslice", "vdd_detector") == ["xdetect", "xcompare"]


SLICE_CELLS = ["clkrx", "dcc_adjust", "clkbuf8", "latch_mux", "latch_mux_hs", "latch_pair", "predriver",
               "bridge_unit", "tail_dac", "cmfb", "cm_ref", "termination", "pad", "duty_detect", "strongarm"]
DRIVER_CELLS = ["predriver", "bridge_unit", "tail_dac", "cmfb", "cm_ref", "termination", "pad"]


def cell_file(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((lane.ROOT / f"build/cells/{name}.spice").read_text() for name in names))
    return path


def test_seeded_slice_draws_the_swing_benchs_offsets(tmp_path):
    from durbridge import driver_decks as decks
    _, expected = decks.mismatch_netlist(cell_file(tmp_path, DRIVER_CELLS).read_text(), decks.DRIVER.read_text(),
                                         decks.SIGMA, 7)
    cells = cell_file(tmp_path, SLICE_CELLS)
    assert lane.driver_cells(decks.DRIVER.read_text(), set(SLICE_CELLS)) == set(DRIVER_CELLS)
    levels = netlist.split_supply("\n".join((lane.ROOT / level).read_text() for level in lane.LEVELS),
                                  lane.SUPPLY_BLOCKS)
    _, _, drawn = decks.drawn_netlist(cells.read_text(), levels, decks.SIGMA, 7, set(DRIVER_CELLS))
    assert drawn == expected and len(drawn) > 700
    _, _, other = decks.drawn_netlist(cells.read_text(), levels, decks.SIGMA, 8, set(DRIVER_CELLS))
    assert other.keys() == drawn.keys() and other != drawn


def test_seeded_slice_keeps_the_drivers_cells_apart_and_merges_the_rest(tmp_path):
    cells = cell_file(tmp_path, SLICE_CELLS)
    plain_cells, plain = lane.slice_netlist(cells, blocks=lane.SUPPLY_BLOCKS)
    seeded_cells, seeded = lane.slice_netlist(cells, blocks=lane.SUPPLY_BLOCKS, seed=3)
    assert "dv_" not in plain + plain_cells
    core = [line.split() for line in netlist.read_subckts(seeded)["driver_core"].lines if line[0] in "xX"]
    units = [words for words in core if "bridge_unit" in words]
    assert len(units) == 58 and all(any(w.startswith("dv_ntop=") for w in words) for words in units)
    # the detector's arrays are merged as in the nominal lane, the driver's are not
    subckts = netlist.read_subckts(seeded_cells)
    assert any(" m=" in line for line in subckts["duty_detect"].lines)
    assert not any(" m=" in line for line in subckts["tail_dac"].lines)
    assert netlist.read_subckts(plain_cells)["duty_detect"].lines == subckts["duty_detect"].lines


def test_slice_pins_follow_the_level():
    plan = lane.Plan(post_code=0, dcc_code=128)
    text = lane.deck(plan, "h", "", "", "", VDD)
    slice_line = next(line for line in text.splitlines() if line.startswith("xslice")).split()
    (sub,) = [s for s in netlist.read_subckts((lane.ROOT / "spice/txslice.sp").read_text()).values()]
    assert len(slice_line) - 2 == len(sub.ports)


# DISABLE AND RE-ENABLE

def _enable_data(off=14e-9, on=20e-9, clock_stops=None):
    t = np.arange(0, 30e-9, 1e-12)
    tc, clk = clock(500e-12, 250e-12, 60, step=1e-12, start=100e-12)
    clk = np.interp(t, tc, clk)
    if clock_stops is not None:
        clk[t > clock_stops] = 0.0
    en = np.where((t > off) & (t < on), 0.0, VDD)
    tx = np.where((t > off + 0.3e-9) & (t < on), 0.0, 0.2 * np.sign(np.sin(2 * np.pi * t / 250e-12)))
    return {"time": t, "v(en)": en, "v(clk2out)": clk, "v(txp)": tx / 2, "v(txn)": -tx / 2}


def test_enable_cycle_counts_clock_edges_while_disabled():
    figures = lane.enable_cycle(_enable_data(), VDD)
    assert figures["disable_ns"] == pytest.approx(14.0, abs=0.01)
    assert figures["enable_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["clk2out_edges_disabled"] == 12
    assert figures["swing_disabled_mv"] == pytest.approx(0.0, abs=1e-6)


def test_enable_cycle_sees_a_stopped_clock():
    figures = lane.enable_cycle(_enable_data(clock_stops=14.5e-9), VDD)
    assert figures["clk2out_edges_disabled"] == 1


def test_enable_that_never_returns_fails():
    data = _enable_data(on=40e-9)
    with pytest.raises(MeasureError):
        lane.enable_cycle(data, VDD)




def test_failed_source_stepping_falls_back_to_a_supply_ramp(tmp_path, monkeypatch):
    runs = []

    def run(path, folder, watch=None):
        name = Path(path).name
        runs.append(name)
        text = Path(path).read_text()
        if name == "lane_op25.sp" and ".nodeset v(txp)" not in text:
            error = lane.spice.SimulationError("ngspice exited with 1")
            error.cpu, error.log = 10.0, "Error: The operating point could not be simulated successfully."
            raise error
        if name == "lane_ramp25.sp":
            assert "dc vdd 0 0.665 " in text and " klu" not in text
            (Path(folder) / "ramp.raw").write_text(ramp_raw("txp", 0.34, 0.665))
        (Path(folder) / "start.txt").write_text("txp = 3.3e-01\n")
        return "log", 10.0

    monkeypatch.setattr(lane.spice, "run", run)
    lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                  0.665, tmp_path)
    assert runs == ["lane_op25.sp", "lane_ramp25.sp", "lane_op25.sp", "lane_op.sp", "lane.sp"]
    assert ".nodeset v(txp)=0.34" in (tmp_path / "lane_op25.sp").read_text()
    assert lane.FROM_NODESETS in (tmp_path / "lane_op25.sp").read_text()


def test_failed_supply_ramp_fails_the_lane(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, fail="lane_op25.sp")
    with pytest.raises(lane.spice.SimulationError):
        lane.simulate(lane.Plan(post_code=15, dcc_code=90), corner_header(tmp_path), "* c", "* l", "* p",
                      0.665, tmp_path)
    assert runs == ["lane_op25.sp", "lane_ramp25.sp"]


def test_words_are_read_at_the_first_stage_edge_wherever_d_changes():
    plan, data = synthetic_run()
    figures = [lane.analyse(data, replace(plan, d_change=change), VDD, 100.0).figures
               for change in (125e-12, 330e-12)]
    for name in ("restart_ns", "window_start_ns", "prbs_errors", "eye_height_mv"):
        assert figures[0][name] == figures[1][name]
    assert figures[0]["d_target_ps"] == pytest.approx(125)
    assert figures[1]["d_target_ps"] == pytest.approx(330)
