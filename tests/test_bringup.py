from types import SimpleNamespace

import numpy as np
import pytest

from durbridge import bringup, duty, lane, model, padterm
from durbridge.prbs import prbs7
from test_measure import alternating_offsets, bench_clock_rises
from test_model import knotted
from waveforms import nrz

SENSE = {"gain_mv_per_ps": 12.0, "ripple_mv": 0.8}


def pad_result(slope_ps=0.25, zero=100.0, pulse_width_ps=-3.0, codes=(64, 192)):
    """A pad term whose midpoint line crosses zero at 'zero', with 1010 and 0101 apart by
    twice the pulse-width term."""
    slope = slope_ps * 1e-12
    midpoint = padterm.Line(slope, -slope * zero)
    pulse_width = padterm.Line(0.0, pulse_width_ps * 1e-12)
    lines = {"midpoint": midpoint,
             "1010": padterm.Line(slope, midpoint.offset + pulse_width.offset),
             "0101": padterm.Line(slope, midpoint.offset - pulse_width.offset)}
    return padterm.Result({"pre": 3, "post": 18, "tail": 3}, codes, {}, lines, pulse_width, 6e-12, 1.0)


def test_duty_table_from_the_pad_line():
    table = bringup.duty_table("tt", pad_result(), SENSE, offset_mv=-0.5)
    assert table.adjuster_step_ps == pytest.approx(0.25)
    assert table.pad_codes == (64, 192)
    assert table.pad_mismatch_ps == pytest.approx((-9.0, 23.0))
    assert table.pad_zero_code() == pytest.approx(100.0)
    # the duty model reads skew + 2 pulse_width_ps on 1010, the pad term half the difference
    assert table.pulse_width_ps == pytest.approx(-1.5)
    assert table.gain_mv_per_ps == 12.0 and table.offset_mv == -0.5
    assert table.adjuster_range_ps == pytest.approx((-32.0, 31.75))


def adjuster_result(codes, per_bit_ps=0.356):
    """A pad term on an adjuster whose set bits each add per_bit_ps to a straight line, as
    the ss_hot pad term read with doubled wire loads."""
    def mismatch(code):
        return (-63.7 + 0.7026 * code + per_bit_ps * bin(code).count("1")) * 1e-12

    line = padterm.line_through({code: mismatch(code) for code in codes})
    lines = {"midpoint": line, "1010": line, "0101": line}
    return padterm.Result({"pre": 3, "post": 17, "tail": 3}, tuple(codes), {}, lines,
                          padterm.Line(0.0, 0.0), 6e-12, 1.0), mismatch


def test_pad_codes_carry_the_same_set_bits():
    assert len(set(bringup.PAD_CODES)) == 2
    assert len({bin(code).count("1") for code in bringup.PAD_CODES}) == 1


@pytest.mark.parametrize("codes", [bringup.PAD_CODES, bringup.PAD_CODES[::-1]])
def test_pad_codes_predict_a_four_bit_code_with_doubled_loads(codes):
    pad, mismatch = adjuster_result(codes)
    table = bringup.duty_table("ss_hot", pad, SENSE)
    assert table.pad_codes == tuple(sorted(codes))
    for code in (89, 90, 92):
        assert table.pad_ps(code) == pytest.approx(mismatch(code) * 1e12, abs=0.01)


def test_far_pad_codes_miss_code_90_with_doubled_loads():
    pad, mismatch = adjuster_result((64, 192))
    table = bringup.duty_table("ss_hot", pad, SENSE)
    assert mismatch(90) * 1e12 - table.pad_ps(90) > 0.8
    straight, _ = adjuster_result((64, 192), per_bit_ps=0.0)
    assert bringup.duty_table("ss_hot", straight, SENSE).pad_ps(90) == pytest.approx(
        -63.7 + 0.7026 * 90, abs=0.01)


def test_pad_term_without_a_finite_line_fails():
    pad, _ = adjuster_result(bringup.PAD_CODES)
    pad.lines["midpoint"] = padterm.Line(float("nan"), 0.0)
    with pytest.raises((bringup.BringupError, duty.DutyError)):
        bringup.duty_table("ss_hot", pad, SENSE)


def test_pad_line_falling_with_code_fails():
    with pytest.raises(bringup.BringupError, match="falls"):
        bringup.duty_table("tt", pad_result(slope_ps=-0.25), SENSE)


def test_twice_the_gain_halves_the_trip_spread():
    narrow = bringup.duty_table("tt", pad_result(), SENSE, offset_mv=10.0)
    wide = bringup.duty_table("tt", pad_result(), {**SENSE, "gain_mv_per_ps": 6.0}, offset_mv=10.0)
    spread = [abs(t.trip_code(False, True) - t.trip_code(False, False)) for t in (narrow, wide)]
    assert spread[1] == pytest.approx(2 * spread[0])


EVEN_PHASE = 20e-12


def pad_wave(mismatch_ps):
    """Pads with even UIs longer than odd ones by mismatch_ps, and the bench clock."""
    sent = prbs7(300)
    t, v = nrz(sent, lane.UI, offsets=alternating_offsets(sent.size, lane.UI + mismatch_ps * 0.5e-12))
    return t, v, bench_clock_rises(EVEN_PHASE, 160), 10 * lane.UI, 290 * lane.UI


def lane_result(bits, first, height_mv, mismatch_ps, wave=True):
    figures = {"eye_height_mv": height_mv, "ui_mismatch_ps": abs(mismatch_ps)}
    return lane.Result(figures, None, None, np.asarray(bits, dtype=np.int8), first,
                       pad_wave(mismatch_ps) if wave else None)


def trained_for(pulses, table, dcc_code, codes=model.Codes(0, 0, 4), even_phase=EVEN_PHASE):
    return SimpleNamespace(measured=SimpleNamespace(pulses=pulses), choice=SimpleNamespace(codes=codes),
                           dcc_code=dcc_code, table=table, pad=SimpleNamespace(even_phase=even_phase))


def test_compare_with_the_lane():
    time, main = knotted({0: 0.2, 1: 0.06})
    pulses = model.Pulses(time, main, 0 * main, 0 * main)
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0]
    table = bringup.duty_table("tt", pad_result(), SENSE)
    # the lane's eye 10 % taller than the model's
    expected = model.sequence_eye(pulses, model.Codes(0, 0, 4), bits[4:], bits[:4]).best.height * 1e3
    figures = bringup.compare(trained_for(pulses, table, 104), lane_result(bits, 4, expected * 1.1, 0.5))
    assert figures["model_eye_height_mv"] == pytest.approx(expected)
    assert figures["eye_agreement_pct"] == pytest.approx(100 * 0.1 / 1.1)
    # code 104 is 4 codes above the zero: 1.0 ps predicted against 0.5 ps measured
    assert figures["lane_signed_ui_mismatch_ps"] == pytest.approx(0.5, abs=0.05)
    assert figures["pad_term_error_ps"] == pytest.approx(0.5, abs=0.05)
    below = bringup.compare(trained_for(pulses, table, 96), lane_result(bits, 4, expected, -1.5))
    assert below["lane_signed_ui_mismatch_ps"] == pytest.approx(-1.5, abs=0.05)
    assert below["pad_term_error_ps"] == pytest.approx(0.5, abs=0.05)
    assert below["eye_agreement_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("dcc_code, lane_ps", [(96, 1.0), (104, -1.0)])
def test_compare_catches_a_prediction_of_the_other_sign(dcc_code, lane_ps):
    # 1.0 ps predicted against -1.0 ps measured, or the reverse, is 2 ps apart
    time, main = knotted({0: 0.2, 1: 0.06})
    pulses = model.Pulses(time, main, 0 * main, 0 * main)
    table = bringup.duty_table("tt", pad_result(), SENSE)
    assert abs(table.pad_ps(dcc_code)) == pytest.approx(1.0)
    figures = bringup.compare(trained_for(pulses, table, dcc_code), lane_result([1, 0, 1, 1, 0, 0], 2, 50.0, lane_ps))
    assert figures["lane_signed_ui_mismatch_ps"] == pytest.approx(lane_ps, abs=0.05)
    assert figures["pad_term_error_ps"] == pytest.approx(2.0, abs=0.05)


def test_compare_with_the_lane_parity_swapped_reads_the_other_sign():
    time, main = knotted({0: 0.2, 1: 0.06})
    pulses = model.Pulses(time, main, 0 * main, 0 * main)
    table = bringup.duty_table("tt", pad_result(), SENSE)
    trained = trained_for(pulses, table, 104, even_phase=EVEN_PHASE + lane.UI)
    figures = bringup.compare(trained, lane_result([1, 0, 1, 1, 0, 0], 2, 50.0, 1.0))
    assert figures["lane_signed_ui_mismatch_ps"] == pytest.approx(-1.0, abs=0.05)
    assert figures["pad_term_error_ps"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("even_phase, wave", [(None, True), (EVEN_PHASE, False), (EVEN_PHASE + lane.UI / 2, True)])
def test_compare_without_a_boundary_parity_gives_no_error(even_phase, wave):
    time, main = knotted({0: 0.2, 1: 0.06})
    pulses = model.Pulses(time, main, 0 * main, 0 * main)
    table = bringup.duty_table("tt", pad_result(), SENSE)
    trained = trained_for(pulses, table, 100, even_phase=even_phase)
    figures = bringup.compare(trained, lane_result([1, 0, 1, 1, 0, 0], 2, 50.0, 1.0, wave))
    assert "pad_term_error_ps" not in figures
    assert "lane_signed_ui_mismatch_ps" not in figures
    assert figures["eye_agreement_pct"] >= 0


def test_compare_with_a_closed_lane_eye_gives_no_agreement():
    time, main = knotted({0: 0.2, 1: 0.06})
    pulses = model.Pulses(time, main, 0 * main, 0 * main)
    table = bringup.duty_table("tt", pad_result(), SENSE)
    figures = bringup.compare(trained_for(pulses, table, 100), lane_result([1, 0, 1, 1, 0, 0], 2, -3.0, -0.1))
    assert "eye_agreement_pct" not in figures
    assert figures["pad_term_error_ps"] == pytest.approx(0.1, abs=0.05)


def test_compare_composes_the_lane_bits_at_the_trained_codes():
    # a one between ones is 20 mV smaller at its peak than superposition gives, and the
    # pre tap of 3 units at tail code 3 takes 3/32 of the main pulse a UI early
    time, main = knotted({0: 0.2, 1: 0.06})
    pre = -np.concatenate([main[64:], np.zeros(64)]) / 32
    _, dent = knotted({0: 0.02})
    stream = model.Codes(3, 5, 4)
    lone = main + 3 * pre
    ones = np.array([[lone, lone], [lone, lone - dent]])
    pulses = model.Pulses(time, main, pre, 0 * main, model.UI, ones, stream)
    bits = [1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0]
    table = bringup.duty_table("tt", pad_result(), SENSE)
    trained = model.Codes(3, 16, 3)
    expected = model.sequence_eye(pulses, trained, bits[4:], bits[:4]).best.height * 1e3
    figures = bringup.compare(trained_for(pulses, table, 100, trained), lane_result(bits, 4, expected, 0.0))
    assert figures["model_eye_height_mv"] == pytest.approx(expected)
    superposed = model.Pulses(time, main, pre, 0 * main)
    assert model.sequence_eye(superposed, trained, bits[4:], bits[:4]).best.height * 1e3 > expected + 1


def test_trained_codes_from_the_choice():
    best = model.Margin(model.Codes(3, 18, 3), np.zeros(3), np.zeros(3), 0.04, 0.0, 0.3)
    trained = bringup.Trained(None, model.Choice(best), None, None, {"dcc_code": 101})
    assert (trained.pre_code, trained.post_code, trained.tail_code, trained.dcc_code) == (3, 18, 3, 101)


def test_train_returns_the_codes_that_the_model_chose(tmp_path, monkeypatch):
    best = model.Margin(model.Codes(3, 17, 3), np.zeros(3), np.zeros(3), 0.04, 0.0, 0.3)
    measured = SimpleNamespace(choice=model.Choice(best))
    seen = {}

    def measure(folder, header, cells, vdd, tail_check=True):
        seen["tail_check"] = tail_check
        return measured

    monkeypatch.setattr(bringup.pulses, "measure", measure)
    monkeypatch.setattr(bringup.padterm, "run", lambda *args, **kwargs: pad_result())
    monkeypatch.setattr(bringup.duty, "train", lambda table, post_code, folder, **kwargs: {"dcc_code": 99})
    trained = bringup.train(tmp_path, "header.spice", "cells.spice", 0.7, "tt", lambda *args: SENSE)
    assert (trained.pre_code, trained.post_code, trained.tail_code, trained.dcc_code) == (3, 17, 3, 99)
    assert seen["tail_check"] is False


@pytest.mark.parametrize("even_phase", [75e-12, None])
def test_trained_figures_print_the_even_boundary_phase(even_phase):
    best = model.Margin(model.Codes(3, 17, 3), np.zeros(3), np.zeros(3), 0.04, 0.0, 0.3)
    pad = pad_result()
    pad.even_phase = even_phase
    table = bringup.duty_table("tt", pad, SENSE)
    trained = bringup.Trained(None, model.Choice(best), pad, table, {"dcc_code": 104, "trips": {}})
    figures = trained.figures()
    assert figures["predicted_ui_mismatch_ps"] == pytest.approx(1.0)
    if even_phase is None:
        assert "pad_even_boundary_phase_ps" not in figures
    else:
        assert figures["pad_even_boundary_phase_ps"] == pytest.approx(75.0)
