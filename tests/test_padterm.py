from pathlib import Path

import numpy as np
import pytest

from durbridge import measure, padterm
from durbridge.measure import MeasureError
from durbridge.padterm import PadTermError
from waveforms import nrz, ramp_raw

UI = padterm.UI
VDD = 0.7


def alternating(first, count, skew=0.0, rise=0.0, fall=0.0, switch=None, start=0.0, step=0.25e-12):
    """Bits alternating from first, with even UIs longer than odd ones by skew, rising edges
    late by rise and falling edges late by fall. From bit switch on, the pattern is one UI
    later, so the bit before it repeats."""
    bits = np.array([(first + k + (k >= switch if switch is not None else 0)) % 2 for k in range(count)])
    offsets = np.where(np.arange(count) % 2 == 1, skew / 2, 0.0)
    for k in range(1, count):
        if bits[k] > bits[k - 1]:
            offsets[k] += rise
        elif bits[k] < bits[k - 1]:
            offsets[k] += fall
    return nrz(bits, UI, edge=10e-12, step=step, start=start, offsets=offsets)


# ONE PATTERN

@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_1010_with_a_known_skew_keeps_its_sign(skew):
    t, v = alternating(1, 64, skew=skew)
    got = padterm.pattern_mismatch(t, v, 0.0, 1, 4 * UI, 60 * UI)
    assert got == pytest.approx(skew, abs=0.05e-12)


def test_node_low_in_the_even_ui_reads_the_same_skew():
    t, v = alternating(0, 64, skew=3e-12)
    assert padterm.pattern_mismatch(t, v, 0.0, -1, 4 * UI, 60 * UI) == pytest.approx(3e-12, abs=0.05e-12)


def test_late_falls_read_twice_on_1010():
    t, v = alternating(1, 64, fall=1e-12)
    assert padterm.pattern_mismatch(t, v, 0.0, 1, 4 * UI, 60 * UI) == pytest.approx(2e-12, abs=0.05e-12)


def test_0101_reverses_the_skew_and_keeps_the_pulse_width():
    skew, fall = 3e-12, 1e-12
    t, one = alternating(1, 64, skew=skew, fall=fall)
    _, other = alternating(0, 64, skew=skew, fall=fall)
    duty_one = measure.duty_mismatch(t, one, 0.0, 4 * UI, 60 * UI)
    duty_other = measure.duty_mismatch(t, other, 0.0, 4 * UI, 60 * UI)
    assert duty_one == pytest.approx(skew + 2 * fall, abs=0.05e-12)
    assert duty_other == pytest.approx(-skew + 2 * fall, abs=0.05e-12)
    even_one = padterm.pattern_mismatch(t, one, 0.0, 1, 4 * UI, 60 * UI)
    even_other = padterm.pattern_mismatch(t, other, 0.0, -1, 4 * UI, 60 * UI)
    assert (even_one + even_other) / 2 == pytest.approx(skew, abs=0.05e-12)
    assert (even_one - even_other) / 2 == pytest.approx(2 * fall, abs=0.05e-12)


def test_window_must_hold_one_alternating_pattern():
    t, v = alternating(1, 64, switch=32)
    with pytest.raises(MeasureError):
        padterm.pattern_mismatch(t, v, 0.0, 1, 4 * UI, 60 * UI)


@pytest.mark.parametrize("case", ["flat", "nan", "short"])
def test_garbled_waveforms_fail(case):
    t, v = alternating(1, 64)
    if case == "flat":
        v = np.full_like(t, 0.1)
    elif case == "nan":
        v = v.copy()
        v[len(v) // 2] = np.nan
    else:
        t, v = t[:2], v[:2]
    with pytest.raises(MeasureError):
        padterm.pattern_mismatch(t, v, 0.0, 1, 4 * UI, 60 * UI)


def test_sign_other_than_one_fails():
    t, v = alternating(1, 64)
    with pytest.raises(ValueError):
        padterm.pattern_mismatch(t, v, 0.0, 2, 4 * UI, 60 * UI)


@pytest.mark.parametrize("before", [0.1e-12, -0.1e-12])
def test_rise_on_the_window_start_still_gives_four_periods(before):
    # a rise 0.1 ps either side of the start, as the pads had at code 112 with doubled loads
    t, v = alternating(1, 64, skew=3e-12)
    rises = measure.crossings(t, v, 0.0, "rise")
    start = rises[8] - before
    stop = start + 5 * padterm.PERIOD
    assert padterm.pattern_mismatch(t, v, 0.0, 1, start, stop) == pytest.approx(3e-12, abs=0.05e-12)


def test_only_the_first_whole_periods_are_read():
    # the four periods from the rise that starts bit 2 carry one skew and the rest another
    bits = np.arange(64) % 2 == 0
    for first, later in [(3e-12, 7e-12), (7e-12, 3e-12)]:
        offsets = np.where(np.arange(64) % 2 == 1, np.where(np.arange(64) <= 10, first, later) / 2, 0.0)
        t, v = nrz(bits.astype(int), UI, edge=10e-12, offsets=offsets)
        got = padterm.pattern_mismatch(t, v, 0.0, 1, -UI / 2, 40 * UI)
        assert got == pytest.approx(first, abs=0.05e-12)


def test_window_one_period_short_fails():
    t, v = alternating(1, 64)
    rises = measure.crossings(t, v, 0.0, "rise")
    with pytest.raises(MeasureError, match="whole periods"):
        padterm.pattern_mismatch(t, v, 0.0, 1, rises[4] - 1e-12, rises[7] + 1e-12)


# PLAN

def test_switch_stays_clear_of_the_1010_window():
    plan = padterm.Plan()
    assert plan.switch == pytest.approx(1.85e-9)
    first_stage_takes = plan.switch + padterm.CLK2_PERIOD / 2
    assert plan.windows["1010"][1] < first_stage_takes
    assert plan.windows["1010"][1] - plan.windows["1010"][0] == pytest.approx(5 * padterm.PERIOD)
    assert plan.windows["0101"][0] == pytest.approx(2.85e-9)
    assert plan.stop == pytest.approx(plan.windows["0101"][1] + UI)


@pytest.mark.parametrize("settle", [0.9e-9, 1.0e-9, 1.25e-9, 1.4e-9])
def test_first_stage_never_takes_0101_inside_the_1010_window(settle):
    plan = padterm.Plan(settle=settle)
    first_stage_takes = plan.switch + padterm.CLK2_PERIOD / 2
    assert plan.windows["1010"][1] < first_stage_takes <= plan.windows["1010"][1] + padterm.CLK2_PERIOD
    assert (plan.switch - padterm.CLOCK_START) / padterm.CLK2_PERIOD % 1 == pytest.approx(0.5)


# LINES AGAINST CODE

def test_line_through_two_codes_in_either_order():
    line = padterm.line_through({90: -2e-12, 108: 2.5e-12})
    other = padterm.line_through({108: 2.5e-12, 90: -2e-12})
    assert line.slope == pytest.approx(0.25e-12)
    assert line.zero == pytest.approx(98.0)
    assert (other.slope, other.offset) == pytest.approx((line.slope, line.offset))


@pytest.mark.parametrize("points", [{90: 1e-12}, {90: 1e-12, 100: 2e-12, 108: 3e-12}])
def test_line_needs_exactly_two_codes(points):
    with pytest.raises(PadTermError):
        padterm.line_through(points)


def test_flat_line_has_no_zero():
    with pytest.raises(PadTermError):
        padterm.line_through({90: 1e-12, 108: 1e-12}).zero


def test_pad_lines_split_skew_and_pulse_width():
    # skew -2 ps at 90 and +2.5 ps at 108, pulse-width term -2.4 ps at both; the pads are
    # high in the odd UI on 1010, so the term adds on 1010 and falls away on 0101
    pad = {"1010": {90: 0.4e-12, 108: 4.9e-12}, "0101": {90: -4.4e-12, 108: 0.1e-12}}
    lines, pulse_width = padterm.pad_lines(pad)
    assert lines["midpoint"].at(90) == pytest.approx(-2e-12)
    assert lines["midpoint"].at(108) == pytest.approx(2.5e-12)
    assert lines["midpoint"].zero == pytest.approx(98.0)
    assert pulse_width.at(90) == pytest.approx(-2.4e-12)
    assert pulse_width.slope == pytest.approx(0.0, abs=1e-20)
    assert lines["0101"].zero > lines["midpoint"].zero > lines["1010"].zero


@pytest.mark.parametrize("pad", [
    {"1010": {90: 1e-12, 108: 2e-12}},
    {"1010": {90: 1e-12, 108: 2e-12}, "0101": {90: 1e-12, 126: 2e-12}},
])
def test_pad_lines_need_both_patterns_at_the_same_codes(pad):
    with pytest.raises(PadTermError):
        padterm.pad_lines(pad)


# WHOLE RECORD

def _record(skew=2e-12, fall=0.0, late=0):
    """Every probe as the deck writes it, with the data switched to 0101 between the two
    windows (late moves the switch later at every node by that many bits)."""
    plan = padterm.Plan()
    count = int(plan.stop / UI) + 2
    switch = int((plan.windows["1010"][1] + plan.windows["0101"][0]) / 2 / UI) + late
    start = -UI / 2
    t, pre = alternating(1, count, skew, 0.0, fall, switch, start, step=0.5e-12)
    _, main = alternating(0, count, skew, 0.0, fall, switch + 1, start, step=0.5e-12)
    _, post = alternating(1, count, skew, 0.0, fall, switch + 2, start, step=0.5e-12)
    _, clock = alternating(1, count, 6e-12, start=start, step=0.5e-12)
    amplitude = 0.2

    def rail(v, sign=1):
        return VDD / 2 + sign * v / amplitude * VDD / 2

    data = {
        "time": t,
        "v(clk8p_src)": rail(clock),
        "v(xslice.ck8)": rail(clock),
        "v(xslice.dpre)": rail(pre),
        "v(xslice.dmain)": rail(main),
        "v(xslice.dpost)": rail(post),
        "v(txp)": main / 2,
        "v(txn)": -main / 2,
    }
    if not late:
        assert plan.windows["1010"][1] < switch * UI < plan.windows["0101"][0] - 2 * UI
    return data, plan


def test_record_reads_the_skew_at_every_node():
    data, plan = _record(skew=2e-12)
    figures, injected = padterm.analyse(data, plan, VDD)
    assert injected == pytest.approx(6e-12, abs=0.05e-12)
    for node in ["dpre", "dmain", "dpost", "pad"]:
        for pattern in padterm.PATTERNS:
            assert figures[node][pattern] == pytest.approx(2e-12, abs=0.05e-12), (node, pattern)


def test_record_keeps_the_pulse_width_apart():
    data, plan = _record(skew=2e-12, fall=-1e-12)
    figures, _ = padterm.analyse(data, plan, VDD)
    # falls 1 ps early shorten the high UI, which is the odd one at the pads on 1010
    assert figures["pad"]["1010"] == pytest.approx(4e-12, abs=0.05e-12)
    assert figures["pad"]["0101"] == pytest.approx(0.0, abs=0.05e-12)
    assert figures["dpre"]["1010"] == pytest.approx(0.0, abs=0.05e-12)
    lines, pulse_width = padterm.pad_lines({p: {90: figures["pad"][p], 108: figures["pad"][p] + 1e-12}
                                            for p in padterm.PATTERNS})
    assert lines["midpoint"].at(90) == pytest.approx(2e-12, abs=0.05e-12)
    assert pulse_width.at(90) == pytest.approx(-2e-12, abs=0.05e-12)


def test_record_without_the_switch_fails():
    data, plan = _record(late=200)
    with pytest.raises(MeasureError):
        padterm.analyse(data, plan, VDD)


@pytest.mark.parametrize("skew", [64e-12, -64e-12])
def test_record_with_a_skew_beyond_a_quarter_period_still_finds_the_switch(skew):
    # the rising edges move by a UI plus half the skew, 94 ps here
    data, plan = _record(skew=skew)
    figures, _ = padterm.analyse(data, plan, VDD)
    for node in ["dpre", "dmain", "dpost", "pad"]:
        assert figures[node]["1010"] == pytest.approx(skew, abs=0.1e-12), node


@pytest.mark.parametrize("skew", [64e-12, -64e-12])
def test_record_with_a_large_skew_without_the_switch_fails(skew):
    data, plan = _record(skew=skew, late=200)
    with pytest.raises(MeasureError):
        padterm.analyse(data, plan, VDD)


def test_record_without_a_probe_fails():
    data, plan = _record()
    del data["v(xslice.dpost)"]
    with pytest.raises(MeasureError):
        padterm.analyse(data, plan, VDD)


def test_record_that_ends_early_fails():
    data, plan = _record()
    keep = data["time"] < plan.windows["0101"][0] + 2 * UI
    with pytest.raises(MeasureError):
        padterm.analyse({name: column[keep] for name, column in data.items()}, plan, VDD)


# SLICE INSTANCE

def test_instance_follows_the_port_list():
    ports = ["clk8p", "d0", "post0", "swap", "strobe", "decision", "txp", "vdd", "vss"]
    line, held = padterm.slice_instance(ports, ["post0"], VDD)
    assert line == "xslice clk8p d0 post0 swap strobe decision txp vdd 0 txslice"
    assert held == ["vidle_swap swap 0 0.0", "vidle_strobe strobe 0 0.0"]


def test_instance_takes_a_port_the_logic_drives_from_the_logic():
    _, held = padterm.slice_instance(["swap", "txp", "vss"], ["swap"], VDD)
    assert held == []


@pytest.mark.parametrize("ports, pins", [
    (["clk8p", "mystery", "vss"], []),
    (["clk8p", "vss"], ["post0"]),
])
def test_instance_with_an_unknown_or_missing_port_fails(ports, pins):
    with pytest.raises(PadTermError):
        padterm.slice_instance(ports, pins, VDD)


def test_ports_are_read_from_the_level(tmp_path):
    level = tmp_path / "txslice.sp"
    level.write_text(".subckt txslice clk8p d0\n+ swap txp vdd vss\nx1 a b c\n.ends txslice\n")
    assert padterm.slice_ports(level) == ["clk8p", "d0", "swap", "txp", "vdd", "vss"]
    level.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(PadTermError):
        padterm.slice_ports(level)
    with pytest.raises(PadTermError):
        padterm.slice_ports(tmp_path / "none.sp")


def test_missing_cells_are_named():
    levels = ".subckt top a b\nx1 a b cella\nx2 a b cellb w=1\n.ends top\n"
    cells = ".subckt cella a b\nR1 a b 1\n.ends cella\n"
    assert padterm.missing_cells(cells, levels) == ["cellb"]


def test_deck_switches_data_once_and_keeps_the_clock_mismatch():
    plan = padterm.Plan()
    lines = padterm.data_sources(plan, VDD)
    d0 = next(line for line in lines if line.startswith("vd0 "))
    d1 = next(line for line in lines if line.startswith("vd1 "))
    assert f"{plan.switch:.4e} 0.7 {plan.switch + plan.clock_edge:.4e} 0.0" in d0
    assert f"{plan.switch:.4e} 0.0 {plan.switch + plan.clock_edge:.4e} 0.7" in d1
    assert plan.windows["1010"][1] < plan.switch + padterm.CLK2_PERIOD / 2 < plan.windows["0101"][0]
    assert (plan.switch - padterm.CLOCK_START) % padterm.CLK2_PERIOD == pytest.approx(padterm.CLK2_PERIOD / 2, abs=1e-15)


# RUN CONTROL

def test_run_needs_two_different_codes(tmp_path):
    with pytest.raises(PadTermError):
        padterm.run("header.spice", "cells.spice", tmp_path, VDD, 15, codes=(90, 90))


def _fake_ngspice(monkeypatch, logs):
    runs = []

    def run(path, folder, watch=None):
        runs.append(path.name)
        log = logs[len(runs) - 1]
        if "could not be simulated" in log:
            error = padterm.spice.SimulationError("ngspice reported: error")
            error.cpu, error.log = 1.0, log
            raise error
        (folder / "start.txt").write_text(f"vdd = 7.000000e-01\nxslice.dmain = {len(runs)}.0\n")
        return log, 2.0

    monkeypatch.setattr(padterm.spice, "run", run)
    return runs


FAILED = "Error: The operating point could not be simulated successfully.\n"


def _corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models\n.temp -40\n")
    return header


def _recorder():
    calls = []

    def write(head, analysis, nodesets, levels):
        calls.append((Path(head).read_text(), analysis, nodesets, levels))
        return f"deck\n{padterm.WARM_START}\nop\n"

    return write, calls


def test_operating_point_solves_25_c_then_the_corner_from_that_solution(tmp_path, monkeypatch):
    header = _corner_header(tmp_path)
    runs = _fake_ngspice(monkeypatch, ["done\n", "done\n"])
    write, calls = _recorder()
    solution, cpu = padterm.operating_point(write, header, tmp_path, {"dcc6": 1}, "padterm_dcc64", VDD)
    assert runs == ["padterm_dcc64_op25.sp", "padterm_dcc64_op.sp"]
    (warm, first, start, levels), (corner, second, guess, same) = calls
    assert ".temp 25" in warm and ".temp -40" in corner
    assert (first, second) == ("op", "op")
    assert start is None and guess["xslice.dmain"] == 1.0
    assert levels == same == {"dcc6": 1}
    assert solution["xslice.dmain"] == 2.0
    assert cpu == 4.0


@pytest.mark.parametrize("logs", [["done\n", FAILED], ["Note: Transient op started\n"],
                                  ["done\n", "Note: Transient op started\n"]])
def test_operating_point_fails_when_either_step_fails(tmp_path, monkeypatch, logs):
    runs = _fake_ngspice(monkeypatch, logs + ["done\n"])
    write, _ = _recorder()
    with pytest.raises(padterm.spice.SimulationError):
        padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)
    assert len(runs) == len(logs)




def _stepping_runs(monkeypatch, logs):
    logs = iter(logs)
    runs, decks = [], []

    def run(path, folder, watch=None):
        runs.append(path.name)
        decks.append(path.read_text())
        if path.name.endswith("_ramp.sp"):
            (folder / "ramp.raw").write_text(ramp_raw("xslice.dmain", 0.3, VDD))
        (folder / "start.txt").write_text("xslice.dmain = 0.3\n")
        log = next(logs)
        if "could not" in log:
            error = padterm.spice.SimulationError("op failed")
            error.cpu, error.log = 1.0, log
            raise error
        return log, 1.0

    monkeypatch.setattr(padterm.spice, "run", run)
    return runs, decks


def test_failed_source_stepping_tries_gmin_stepping_first(tmp_path, monkeypatch):
    runs, decks = _stepping_runs(monkeypatch, [FAILED, "done\n", "done\n"])
    write, calls = _recorder()
    solution, cpu = padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)
    assert runs == ["padterm_dcc64_op25.sp", "padterm_dcc64_op25.sp", "padterm_dcc64_op.sp"]
    assert padterm.WARM_START in decks[0].splitlines() and padterm.GMIN_THEN_SOURCE not in decks[0]
    assert padterm.GMIN_THEN_SOURCE in decks[1].splitlines() and padterm.WARM_START not in decks[1]
    assert (tmp_path / "padterm_dcc64_op25_stepped.sp").is_file()
    assert cpu == 3.0


def test_gmin_stepping_refuses_a_deck_without_its_start_line(tmp_path, monkeypatch):
    _stepping_runs(monkeypatch, [FAILED, "done\n", "done\n"])
    with pytest.raises(padterm.spice.SimulationError, match="optran"):
        padterm.operating_point(lambda *args: "deck\nop\n", _corner_header(tmp_path), tmp_path, {},
                                "padterm_dcc64", VDD)


def test_failed_source_stepping_falls_back_to_a_supply_ramp(tmp_path, monkeypatch):
    runs, _ = _stepping_runs(monkeypatch, [FAILED, FAILED, "done\n", "done\n", "done\n"])
    write, calls = _recorder()
    padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)
    assert runs == ["padterm_dcc64_op25.sp", "padterm_dcc64_op25.sp", "padterm_dcc64_ramp.sp",
                    "padterm_dcc64_op25.sp", "padterm_dcc64_op.sp"]
    assert [call[1] for call in calls] == ["op", "op", "ramp", "op", "op"]
    assert calls[3][2]["xslice.dmain"] == pytest.approx(0.3)


def test_failed_supply_ramp_fails(tmp_path, monkeypatch):
    runs = _fake_ngspice(monkeypatch, [FAILED, FAILED, FAILED, "done\n"])
    write, _ = _recorder()
    with pytest.raises(padterm.spice.SimulationError):
        padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)
    assert runs == ["padterm_dcc64_op25.sp", "padterm_dcc64_op25.sp", "padterm_dcc64_ramp.sp"]


def test_corner_starts_with_the_comparator_latch_decided(tmp_path, monkeypatch):
    metastable = "xslice.xcompare.q = 3.6e-01\nxslice.xcompare.qb = 3.6e-01\nxslice.dmain = 0.7\n"
    solved = "xslice.xcompare.q = 1.0e-08\nxslice.xcompare.qb = 6.9e-01\nxslice.dmain = 0.7\n"

    def run(path, folder, watch=None):
        (folder / "start.txt").write_text(solved if path.name.endswith("_op.sp") else metastable)
        return "done\n", 1.0

    monkeypatch.setattr(padterm.spice, "run", run)
    write, calls = _recorder()
    solution, _ = padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)
    guess = calls[1][2]
    assert guess["xslice.xcompare.q"] == 0 and guess["xslice.xcompare.qb"] == VDD
    assert guess["xslice.dmain"] == 0.7 and "xslice.xcompare.norq" not in guess
    assert solution["xslice.xcompare.q"] == 1.0e-08


def test_operating_point_never_reads_an_earlier_solution(tmp_path, monkeypatch):
    (tmp_path / "start.txt").write_text("vdd = 7.000000e-01\n")

    def run(path, folder, watch=None):
        return "done\n", 1.0

    monkeypatch.setattr(padterm.spice, "run", run)
    write, _ = _recorder()
    with pytest.raises(padterm.spice.SimulationError):
        padterm.operating_point(write, _corner_header(tmp_path), tmp_path, {}, "padterm_dcc64", VDD)


def test_result_predicts_on_the_midpoint():
    pad = {"1010": {90: 0.4e-12, 108: 4.9e-12}, "0101": {90: -4.4e-12, 108: 0.1e-12}}
    lines, pulse_width = padterm.pad_lines(pad)
    mismatch = {node: pad for node in padterm.PROBES}
    result = padterm.Result({"pre": 3, "post": 18, "tail": 3}, (90, 108), mismatch, lines, pulse_width, 6e-12,
                            100.0)
    assert result.predict(98) == pytest.approx(0.0, abs=1e-16)
    figures = result.figures()
    assert figures["pad_midpoint_zero_code"] == pytest.approx(98.0)
    assert figures["pad_pulse_width_dcc108_ps"] == pytest.approx(-2.4)
    assert figures["dmain_0101_dcc90_ps"] == pytest.approx(-4.4)
    assert (figures["pre_code"], figures["post_code"], figures["tail_code"]) == (3, 18, 3)


def test_deck_starts_the_corner_from_the_nodesets_only():
    from durbridge.codes import PINS

    levels = {pin: 0 for pin in PINS}
    ports = padterm.slice_ports()
    warm = padterm.deck(padterm.Plan(), "h.spice", "", "", levels, ports, VDD, analysis="op")
    corner = padterm.deck(padterm.Plan(), "h.spice", "", "", levels, ports, VDD, nodesets={"xslice.dmain": 0.7})
    assert padterm.WARM_START in warm and "print all > start.txt" in warm
    # from scratch only the comparator's latch and the detector take nodesets
    assert [line for line in warm.splitlines() if line.startswith(".nodeset")] == [
        line for line in warm.splitlines() if line.startswith(".nodeset v(xslice.xdetect.tail)")]
    assert padterm.FROM_NODESETS in corner and ".nodeset v(xslice.dmain)=0.7" in corner
    assert "\ntran " in corner and "wrdata padterm.dat" in corner
    options = [next(line for line in text.splitlines() if line.startswith(".options")).split()
               for text in (warm, corner)]
    assert "klu" not in options[0] and "itl2=200" in options[0]
    assert "klu" in options[1] and "itl2=200" not in options[1]
    instance = next(line for line in corner.splitlines() if line.startswith("xslice "))
    assert instance.split()[1:-1] == ["0" if port == "vss" else port for port in ports]


def test_deck_drives_the_codes_through_the_kit_buffer():
    from durbridge.codes import PINS

    levels = {pin: int(pin == "dcc6") for pin in PINS}
    text = padterm.deck(padterm.Plan(), "h.spice", "", "", levels, padterm.slice_ports(), VDD)
    lines = text.splitlines()
    assert f"vcode_dcc6 l_dcc6 0 {VDD}" in lines and "vcode_dcc5 l_dcc5 0 0" in lines
    for pin in PINS:
        assert f"xb_{pin} 0 vddl l_{pin} {pin} {padterm.lane.KIT_BUFFER}" in lines
        assert not any(line.startswith(f"vcode_{pin} {pin} ") for line in lines)


# DETECTOR SENSE

def slice_with_detector(tmp_path, inputs):
    path = tmp_path / "txslice.sp"
    path.write_text(".subckt txslice txp txn swap detectp detectn vdd vss\n"
                    f"xdetect {inputs} swap detectp detectn vdd vss duty_detect\n.ends txslice\n")
    return path


@pytest.mark.parametrize("inputs, sign", [("txp txn", 1), ("txn txp", -1)])
def test_detector_inputs_either_way(tmp_path, inputs, sign):
    path = slice_with_detector(tmp_path, inputs)
    assert padterm.detector_inputs(path) == sign
    # the pads are low in the even UI on 1010, so only the crossed detector reads 1010 high there
    assert padterm.detector_reads_1010_high_in_the_even_ui(path) == (sign == padterm.PROBES["pad"][1])


@pytest.mark.parametrize("text", [
    ".subckt txslice txp txn\n.ends txslice\n",
    ".subckt txslice txp txn\nxdetect txp dmain swap dp dn vdd vss duty_detect\n.ends txslice\n",
    ".subckt other txp txn\nxdetect txp txn swap dp dn vdd vss duty_detect\n.ends other\n",
])
def test_detector_inputs_of_a_garbled_slice_fail(tmp_path, text):
    path = tmp_path / "txslice.sp"
    path.write_text(text)
    with pytest.raises(PadTermError):
        padterm.detector_inputs(path)


def test_the_slice_detector_reads_1010_high_in_the_even_ui():
    assert padterm.detector_reads_1010_high_in_the_even_ui()


# EVEN-UI BOUNDARY PHASE

def _with_clock_late_by(data, delay):
    t = data["time"]
    return {**data, "v(clk8p_src)": np.interp(t - delay, t, data["v(clk8p_src)"])}


@pytest.mark.parametrize("skew", [2e-12, -2e-12])
def test_even_boundary_phase_against_the_bench_clock(skew):
    # The record's clock rises on the boundaries of the even bits, which open the even UI at
    # the pads, so a clock 40 ps late puts those boundaries 85 ps after its rises.
    data, plan = _record(skew=skew)
    got = padterm.even_boundary_phase(_with_clock_late_by(data, 40e-12), plan, VDD)
    assert got == pytest.approx(padterm.PERIOD - 40e-12, abs=0.1e-12)


def test_even_boundary_phase_moves_a_ui_with_the_clock():
    data, plan = _record()
    got = padterm.even_boundary_phase(_with_clock_late_by(data, 40e-12 + UI), plan, VDD)
    assert got == pytest.approx(padterm.PERIOD - 40e-12 - UI, abs=0.1e-12)


def test_even_boundary_phase_without_the_bench_clock_fails():
    data, plan = _record()
    del data["v(clk8p_src)"]
    with pytest.raises(MeasureError):
        padterm.even_boundary_phase(data, plan, VDD)


def test_even_boundary_phase_of_pads_that_do_not_switch_fails():
    data, plan = _record(late=200)
    with pytest.raises(MeasureError):
        padterm.even_boundary_phase(_with_clock_late_by(data, 40e-12), plan, VDD)


@pytest.mark.parametrize("phases", [[10e-12, 12e-12], [12e-12, 10e-12]])
def test_circular_mean_across_the_period(phases):
    assert padterm.circular_mean(phases, padterm.PERIOD, UI / 4) == pytest.approx(11e-12)
    wrapped = padterm.circular_mean([padterm.PERIOD - 1e-12, 3e-12], padterm.PERIOD, UI / 4)
    assert wrapped == pytest.approx(1e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        padterm.circular_mean([10e-12, 10e-12 + UI], padterm.PERIOD, UI / 4)
