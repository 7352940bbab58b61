import numpy as np
import pytest

from durbridge import detector as dd
from durbridge.measure import MeasureError

PS = 1e-12


def pads(segments, pulse_width=0.0, amplitude=0.3, common=0.35, edge=20 * PS):
    transitions = dd.pad_transitions(segments, 100 * PS, pulse_width)
    p = np.array(dd.pad_points(transitions, common, amplitude, 1, edge))
    n = np.array(dd.pad_points(transitions, common, amplitude, -1, edge))
    assert np.allclose(p[:, 0], n[:, 0])
    return p[:, 0], p[:, 1], n[:, 1]


# PAD WAVEFORMS

@pytest.mark.parametrize("pattern, mismatch, pulse_width, expected_ps", [
    ("1010", 4 * PS, 0.0, 4.0),
    ("1010", -3 * PS, 0.0, -3.0),
    ("0101", 4 * PS, 0.0, -4.0),
    ("1010", 0.0, 1 * PS, 1.0),
    ("0101", 0.0, 1 * PS, 1.0),
    ("0101", 2 * PS, 1 * PS, -1.0),
])
def test_pad_mean_is_amplitude_times_mismatch_over_period(pattern, mismatch, pulse_width, expected_ps):
    t, p, n = pads([dd.Segment(40 * dd.PERIOD, pattern, mismatch)], pulse_width)
    start = 100 * PS + 10 * dd.PERIOD
    mean = dd.window_mean(t, p - n, start, start + 20 * dd.PERIOD)
    assert mean == pytest.approx(0.3 * expected_ps / 125, abs=1e-7)
    assert dd.window_mean(t, (p + n) / 2, start, start + 20 * dd.PERIOD) == pytest.approx(0.35)


def test_pattern_change_shifts_by_one_ui():
    t, p, _ = pads([dd.Segment(2 * dd.PERIOD, "1010", 0.0), dd.Segment(2 * dd.PERIOD, "0101", 0.0)])
    level = np.interp(100 * PS + np.arange(8) * dd.UI + dd.UI / 2, t, p)
    assert (level > 0.35).astype(int).tolist() == [1, 0, 1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("segment", [
    dd.Segment(10 * dd.PERIOD, "1100", 0.0),
    dd.Segment(10.5 * dd.PERIOD, "1010", 0.0),
    dd.Segment(10 * dd.PERIOD, "1010", 70 * PS),
])
def test_bad_segments_fail(segment):
    with pytest.raises(ValueError):
        dd.pad_transitions([segment], 0.0)


def test_overlapping_edges_fail():
    transitions = dd.pad_transitions([dd.Segment(4 * dd.PERIOD, "1010", 0.0)], 100 * PS)
    with pytest.raises(ValueError):
        dd.pad_points(transitions, 0.35, 0.3, 1, 70 * PS)


def test_pwl_source_holds_every_point():
    text = dd.pwl_source("vpad", "pad", [(0.0, 0.35), (1e-9, 0.5), (2e-9, 0.2)], per_line=2)
    assert text.splitlines()[0] == "vpad pad 0 pwl("
    assert "1000.0000p 0.5" in text and text.endswith("+ )")


# WINDOWS

def test_window_mean_and_ripple_of_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert dd.window_mean(t, v, 0.0, 4.0) == pytest.approx(1.0)
    assert dd.window_mean(t, v, 0.5, 1.5) == pytest.approx(1.5)
    assert dd.window_ripple(t, v, 0.5, 1.5) == pytest.approx(1.0)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0.0, 1.0], [0.0, 1.0], -0.5, 0.5),
    ([0.0, 1.0], [0.0, 1.0], 0.5, 0.2),
    ([0.0, 1.0], [0.0, np.nan], 0.0, 1.0),
    ([0.0], [0.0], 0.0, 1.0),
    ([1.0, 0.0], [0.0, 1.0], 0.0, 1.0),
])
def test_bad_windows_fail(t, v, start, stop):
    with pytest.raises(MeasureError):
        dd.window_mean(t, v, start, stop)


def test_settle_time_of_two_poles():
    tau = 1e-9
    t = np.arange(0.0, 30e-9, 5 * PS)
    x = np.clip(t - 1e-9, 0.0, None) / tau
    v = 10.0 * (1 - (1 + x) * np.exp(-x))
    settle = dd.settle_time(t, v, 1e-9, 29e-9, 10.0, 0.1, period=10 * PS)
    # (1 + x) exp(-x) = 0.01 at x = 6.638
    assert settle == pytest.approx(6.638 * tau + 5 * PS, rel=0.01)


def test_settle_time_fails_when_not_settled():
    t = np.linspace(0.0, 10e-9, 1001)
    v = 1 - np.exp(-t / 5e-9)
    with pytest.raises(MeasureError):
        dd.settle_time(t, v, 0.0, 10e-9, 1.0, 0.01, period=10 * PS)


def test_levels_at_reads_above_threshold():
    t = np.array([0.0, 1.0, 2.0])
    assert dd.levels_at(t, np.array([0.0, 0.7, 0.0]), [0.9, 1.9], 0.35).tolist() == [1, 0]
    with pytest.raises(MeasureError):
        dd.levels_at(t, np.array([0.0, 0.7, 0.0]), [2.5], 0.35)


# DETECTOR FIGURES

def model_means(gain, offset, pulse_width, mismatch=4):
    keys = [("1010", -mismatch, 0), ("1010", 0, 0), ("1010", mismatch, 0), ("0101", mismatch, 0),
            ("0101", 0, 0), ("0101", -mismatch, 0), ("0101", -mismatch, 1), ("1010", -mismatch, 1),
            ("1010", mismatch, 1)]
    return {(p, m, s): gain * (dd.PATTERNS[p] * m + pulse_width) * (1 - 2 * s) + offset for p, m, s in keys}


@pytest.mark.parametrize("gain, offset, pulse_width", [(14.0, -0.3, 1.0), (11.0, 0.5, -0.7)])
def test_detector_figures_from_a_known_detector(gain, offset, pulse_width):
    result = dd.analyse_detector(model_means(gain, offset, pulse_width), [0.6, 0.2], [9e-9, 3e-9], 4)
    assert result.gain == pytest.approx(gain)
    assert result.gain_swapped == pytest.approx(-gain)
    assert result.gain_0101 == pytest.approx(-gain)
    assert result.offset_mv == pytest.approx(offset)
    assert result.pulse_width_ps == pytest.approx(pulse_width)
    assert result.ripple_mv == 0.6 and result.settle_ns == 9e-9


def test_detector_figures_need_every_segment():
    means = model_means(14.0, 0.0, 1.0)
    del means[("0101", 0, 0)]
    with pytest.raises(MeasureError):
        dd.analyse_detector(means, [0.6], [9e-9], 4)


def test_a_detector_without_gain_fails():
    with pytest.raises(MeasureError):
        dd.analyse_detector(model_means(0.0, 0.1, 1.0), [0.6], [9e-9], 4)


# TRIP SEARCH

def comparators(trips, polarity=1):
    trips = np.asarray(trips)
    calls = []

    def evaluate(xs):
        calls.append(xs)
        return (polarity * (xs - trips) > 0).astype(int)
    return evaluate, calls


@pytest.mark.parametrize("trips", [[-3.1e-3, 0.4e-3, 2.7e-3, 5.5e-3], [5.5e-3, 2.7e-3, 0.4e-3, -3.1e-3]])
def test_search_finds_each_trip(trips):
    evaluate, calls = comparators(trips)
    found, width = dd.search_trips(evaluate, 4, 2e-3, 0.1e-3)
    assert np.all(np.abs(found - trips) <= width / 2 + 1e-12)
    assert np.all(width <= 0.1e-3 * 1.000001)
    assert len(calls) <= 10


def test_search_fails_on_a_reversed_comparator():
    evaluate, _ = comparators([0.3e-3, -0.2e-3], polarity=-1)
    with pytest.raises(MeasureError):
        dd.search_trips(evaluate, 2, 2e-3, 0.1e-3)


def test_search_fails_when_a_comparator_never_turns():
    def evaluate(xs):
        return np.ones(len(xs), dtype=int)
    with pytest.raises(MeasureError):
        dd.search_trips(evaluate, 3, 2e-3, 0.1e-3, passes=8)


def test_search_fails_on_a_missing_decision():
    def evaluate(xs):
        return np.array([1, 2])
    with pytest.raises(MeasureError):
        dd.search_trips(evaluate, 2, 2e-3, 0.1e-3)


def test_decision_delay_takes_strobe_to_output():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-10
    strobe = np.array([0.0, 0.7, 0.7, 0.7, 0.7])
    decision = np.array([0.7, 0.7, 0.7, 0.0, 0.0])
    assert dd.decision_delay(t, strobe, decision, 0.35, "fall") == pytest.approx(2e-10)
    with pytest.raises(MeasureError):
        dd.decision_delay(t, strobe, decision, 0.35, "rise")


# MISMATCH

NETLIST = """.subckt cell a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
R1 a b {rfac* 10k }
N2[0] b a vdd vdd pmos_lvt l=20n nfin=1
N2[1] b a vdd vdd pmos_lvt l=20n nfin=1
.ends
"""


def test_delvtrand_on_every_device_from_its_seed():
    text, values = dd.with_delvtrand(NETLIST, 3, 0.01)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 3 and all(f"delvtrand={v:.6e}" in d for d, v in zip(devices, values))
    assert "R1 a b {rfac* 10k }" in text
    assert dd.with_delvtrand(NETLIST, 3, 0.01)[1] == values
    assert dd.with_delvtrand(NETLIST, 4, 0.01)[1] != values
    assert dd.with_delvtrand(NETLIST, (3, 1), 0.01)[1] != values


def test_delvtrand_has_the_sigma_asked():
    many = "\n".join(f"N{i} a b vss vss nmos_lvt l=20n nfin=1" for i in range(4000))
    _, values = dd.with_delvtrand(many, 1, 0.01)
    assert np.std(values) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(values)) < 0.001


@pytest.mark.parametrize("text", [NETLIST.replace("nfin=2", "nfin=2 delvtrand=0.01"),
                                  ".subckt a x\nR1 x 0 1k\n.ends\n"])
def test_delvtrand_refuses_a_netlist_it_cannot_seed(text):
    with pytest.raises(ValueError):
        dd.with_delvtrand(text, 1, 0.01)


def test_renamed_moves_subckts_and_their_instances():
    text = (".subckt cell a b\nN1 a b 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
            ".subckt top a\nx1 a a cell\nx2 a a other\n.ends\n")
    out = dd.renamed(text, {"cell"}, "_s7")
    assert ".subckt cell_s7 a b" in out and "x1 a a cell_s7" in out and "x2 a a other" in out
    assert ".subckt top a" in out


def test_spread_of_known_values():
    assert dd.spread([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))
    with pytest.raises(MeasureError):
        dd.spread([1.0])


# LOG READERS

def test_pad_levels_from_the_log():
    log = "x\npad_state high 0.50 0.20\npad_state low 0.20 0.50\n"
    amplitude, common = dd.read_pad(log)
    assert amplitude == pytest.approx(0.3) and common == pytest.approx(0.35)


@pytest.mark.parametrize("log", [
    "pad_state high 0.50 0.20\n",
    "pad_state high 0.50 0.20\npad_state low 0.50 0.20\n",
    "pad_state high 0.50 0.20\npad_state low 0.2x 0.50\n",
])
def test_bad_pad_logs_fail(log):
    with pytest.raises(MeasureError):
        dd.read_pad(log)


def test_threshold_shifts_from_the_log():
    log = "threshold n0 0.249987\nthreshold n1 0.239987\nthreshold p0 0.447064\nthreshold p1 0.457064\n"
    n, p = dd.read_threshold_shifts(log)
    assert n == pytest.approx(-0.010) and p == pytest.approx(-0.010)
    with pytest.raises(MeasureError):
        dd.read_threshold_shifts(log.replace("threshold p1 0.457064", "threshold p1"))


def test_detector_outputs_from_the_log():
    log = "detector 1 -2e-3 -0.010\ndetector 1 2e-3 0.014\ndetector 2 -2e-3 0.001\ndetector 2 2e-3 0.013\n"
    found = dd.read_detector_outputs(log, [1, 2], 2e-3)
    assert found[1] == pytest.approx((6.0, 0.002)) and found[2] == pytest.approx((3.0, 0.007))
    with pytest.raises(MeasureError):
        dd.read_detector_outputs(log, [1, 2, 3], 2e-3)
    with pytest.raises(MeasureError):
        dd.read_detector_outputs(log.replace("0.013", "nan?"), [1, 2], 2e-3)

