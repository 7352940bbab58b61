import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from durbridge import longrun, model
from durbridge.longrun import LongRunError
from durbridge.model import Budget, ModelError, Pulses
from durbridge.prbs import prbs, prbs7

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import transmitter  # noqa: E402

UI = model.UI
PER_UI = 64
BITS = 2**18
QUIET = Budget(random_jitter=0, offset=0, noise=0, dcc_residual=0)
TOP = model.Codes(0, 0, 4)


def shaped(cursors, before=4, after=40, post=None):
    """A pulse straight between the given cursor values (V, by cursor number), and a post
    unit's change to it."""
    time = np.arange((before + after) * PER_UI + 1) * UI / PER_UI
    numbers = np.arange(-before, after + 1)

    def line(values):
        return np.interp(time, (numbers + before) * UI, [values.get(int(k), 0.0) for k in numbers])

    return Pulses(time, line(cursors), 0 * time, line(post or {}))


def triangle(height=0.2):
    # No ISI at the peak, and each side closes linearly to zero a UI away.
    return shaped({0: height})


def closure(budget, density, height=0.2):
    """Share of the UI lost at the target by the triangle, worked by hand.

    A one next to a zero, sampled d UI from the peak toward the zero, sits at
    height (1/2 - d) above the zero level of -height/2 plus a share of the neighbour's
    pulse, which leaves height (1/2 - d) over the decision level. It errs when noise
    and offset take that away, or when jitter carries the instant past the crossing.
    """
    q = stats.norm.isf(budget.ber / density)
    vertical = 2 * (q * budget.noise + budget.offset) / height
    return vertical + 2 * q * budget.random_jitter / UI + budget.dcc_residual / 2 / UI


# BATHTUB BY HAND

def test_single_pulse_follows_the_gaussian_tail():
    budget = Budget(random_jitter=0, offset=0, noise=5e-3, dcc_residual=0)
    samples = longrun.sample(triangle(), TOP, budget, BITS)
    density = np.count_nonzero(np.diff(samples.bits)) / (BITS - 1)

    # a one next to a zero keeps 0.2 (1/2 - d) V; either side carries half the transitions
    for fraction in (0.425, 0.4375, 0.45):
        expected = density * stats.norm.sf(0.2 * (0.5 - fraction) / 5e-3)
        for phase in (fraction * UI, -fraction * UI):
            assert samples.errors(phase) / BITS == pytest.approx(expected, rel=0.2)

    tub = longrun.bathtub(triangle(), TOP, budget, BITS, samples=samples)
    assert tub.margin == pytest.approx(1 - closure(budget, density), abs=0.02)
    assert tub.centre == pytest.approx(0, abs=0.2e-12)
    assert tub.left.sigma == pytest.approx(5e-3 / 0.2 * UI, rel=0.1)

    # at the peak every one sits at 0.1 V and every zero at -0.1 V, less the noise tail
    height = longrun.eye_height(samples, 0.0, budget.ber, 3e-3)
    q = stats.norm.isf(budget.ber / 0.5)
    assert height.height == pytest.approx(0.2 - 2 * q * 5e-3 - 2 * 3e-3, abs=0.005)


def test_noiseless_samples_match_the_composed_wave():
    # pattern pulses that differ by the bits before and after a one, with a pre and post
    # cursor, and a zero between ones that adds its own
    base = shaped({-1: 0.02, 0: 0.18, 1: 0.06, 2: 0.01})
    after_one = shaped({-1: 0.015, 0: 0.16, 1: 0.05, 2: 0.012}).main
    before_one = shaped({-1: 0.02, 0: 0.17, 1: 0.055, 2: 0.01}).main
    between = shaped({-1: 0.01, 0: 0.15, 1: 0.05, 2: 0.015}).main
    ones = np.array([[base.main, before_one], [after_one, between]])
    between = shaped({0: -0.012, 1: 0.004}).main
    pulses = Pulses(base.time, base.main, base.pre, base.post, UI, ones, TOP, between)
    count = 300
    phases = np.array([-0.3, 0.0, 0.2]) * UI
    samples = longrun.sample(pulses, TOP, QUIET, count, phases=phases)

    lead = samples.first_bit
    stream = longrun.prbs31(lead + count + 1)
    time, wave, start = model.sequence_wave(pulses, TOP, stream[lead:-1], stream[:lead], stream[-1:])
    judged = slice(0, count - 4)   # the composed wave lacks the precursors of bits past its end
    for phase in phases:
        instants = start + UI / 2 + np.arange(count) * UI + phase
        assert samples.bits.tolist() == stream[lead:-1].tolist()
        np.testing.assert_allclose(samples.at(phase)[judged], np.interp(instants, time, wave)[judged],
                                   atol=2e-6)


# FACTORS OF TWO

@pytest.mark.parametrize("field, value", [("noise", 3e-3), ("random_jitter", 1e-12)])
def test_doubled_noise_or_jitter_doubles_the_closure(field, value):
    density = 0.5
    single = Budget(**{**vars(QUIET), field: value})
    double = Budget(**{**vars(QUIET), field: 2 * value})
    one = longrun.bathtub(triangle(), TOP, single, BITS)
    two = longrun.bathtub(triangle(), TOP, double, BITS)
    assert 1 - one.margin == pytest.approx(closure(single, density), abs=0.02)
    assert 1 - two.margin == pytest.approx(closure(double, density), abs=0.02)
    assert (1 - two.margin) / (1 - one.margin) == pytest.approx(2, rel=0.15)


def test_offset_and_dcc_residual_as_the_budget_takes_them():
    plain = Budget(random_jitter=0, offset=0, noise=3e-3, dcc_residual=0)
    offset = Budget(random_jitter=0, offset=10e-3, noise=3e-3, dcc_residual=0)
    residual = Budget(random_jitter=0, offset=0, noise=3e-3, dcc_residual=10e-12)
    margins = [longrun.bathtub(triangle(), TOP, budget, BITS).margin for budget in (plain, offset, residual)]
    # 10 mV on both rails of 0.2 V closes 0.1 UI, and a 10 ps even/odd mismatch takes 5 ps (0.08 UI)
    assert margins[0] - margins[1] == pytest.approx(0.1, abs=0.005)
    assert margins[0] - margins[2] == pytest.approx(5e-12 / UI, abs=0.02)


def test_dcc_residual_launches_odd_bits_late():
    # A one before a zero, sampled late, reads 0.2 (1/2 - d) V. Odd bits leave 2 ps late.
    samples = longrun.sample(triangle(), TOP, Budget(random_jitter=0, offset=0, noise=0, dcc_residual=4e-12),
                             4000, phases=[0.25 * UI])
    level = samples.at(0.25 * UI)
    stream = samples.bits
    falling = np.flatnonzero((stream[:-1] == 1) & (stream[1:] == 0))
    odd = (falling + samples.first_bit) % 2 == 1
    assert odd.any() and (~odd).any()
    np.testing.assert_allclose(level[falling[~odd]], 0.2 * 0.25, atol=1e-6)
    np.testing.assert_allclose(level[falling[odd]], 0.2 * (0.25 + 2e-12 / UI), atol=1e-6)


def test_doubled_pulse_halves_the_noise_closure():
    budget = Budget(random_jitter=0, offset=0, noise=4e-3, dcc_residual=0)
    small = longrun.bathtub(triangle(0.1), TOP, budget, BITS)
    large = longrun.bathtub(triangle(0.2), TOP, budget, BITS)
    assert (1 - small.margin) / (1 - large.margin) == pytest.approx(2, rel=0.05)


# SIGN AND ORDER

def post_tapped(sign):
    # a 60 mV first post cursor, and a post unit of 12 mV a UI after the main peak
    return shaped({-1: 0.01, 0: 0.2, 1: 0.06, 2: 0.01}, post={1: sign * 0.012})


def test_sign_of_the_post_tap():
    budget = Budget(random_jitter=0.5e-12, offset=0, noise=2e-3, dcc_residual=0)
    plain = longrun.run(post_tapped(-1), TOP, budget, BITS)
    emphasis = longrun.run(post_tapped(-1), model.Codes(0, 5, 4), budget, BITS)
    wrong = longrun.run(post_tapped(1), model.Codes(0, 5, 4), budget, BITS)
    assert emphasis.tub.margin > plain.tub.margin + 0.02
    assert plain.tub.margin > wrong.tub.margin + 0.02
    # 5 units cancel the 60 mV first post cursor, which the inner eye loses at code 0
    assert emphasis.height.height - plain.height.height == pytest.approx(0.06, abs=0.015)
    assert wrong.height.height < plain.height.height


def test_mirrored_pulse_mirrors_the_bathtub():
    budget = Budget(random_jitter=0, offset=0, noise=3e-3, dcc_residual=0)
    forward = longrun.bathtub(shaped({-1: 0.03, 0: 0.2, 1: 0.01}), TOP, budget, BITS)
    mirrored = longrun.bathtub(shaped({-1: 0.01, 0: 0.2, 1: 0.03}), TOP, budget, BITS)
    assert forward.margin == pytest.approx(mirrored.margin, abs=0.01)
    assert abs(forward.centre) > 1e-12
    assert forward.centre == pytest.approx(-mirrored.centre, abs=0.5e-12)
    assert forward.right.edge == pytest.approx(-mirrored.left.edge, abs=0.5e-12)


# SEEDS

def test_fixed_seed_repeats_and_another_seed_differs():
    budget = Budget(random_jitter=1e-12, offset=2e-3, noise=3e-3, dcc_residual=2e-12)
    first = longrun.bathtub(triangle(), TOP, budget, BITS, seed=5)
    again = longrun.bathtub(triangle(), TOP, budget, BITS, seed=5)
    other = longrun.bathtub(triangle(), TOP, budget, BITS, seed=6)
    assert first.phases.tolist() == again.phases.tolist()
    assert first.errors.tolist() == again.errors.tolist()
    assert first.margin == again.margin
    assert first.errors.tolist() != other.errors.tolist()
    assert other.margin == pytest.approx(first.margin, abs=0.05)


# PRBS31

def test_prbs31_known_bits():
    # 31 ones of seed, then s[n] = s[n-31] ^ s[n-28] worked by hand
    expected = [1] * 31 + [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6 + [0]
    assert longrun.prbs31(len(expected)).tolist() == expected


def test_prbs_agrees_with_the_bit_serial_register():
    assert longrun.prbs31(2000)[31:].tolist() == prbs((31, 28), 1969).tolist()
    assert longrun.prbs((7, 6), 127 + 7)[7:].tolist() == prbs7(127).tolist()
    seven = longrun.prbs((7, 6), 3 * 127)
    assert seven[:127].tolist() == seven[127:254].tolist() == seven[254:].tolist()
    assert seven[:127].sum() == 64


# BAD INPUT

def test_pulses_with_a_gap_fail():
    pulses = triangle()
    pulses.main[100] = np.nan
    with pytest.raises(ModelError):
        longrun.run(pulses, TOP, Budget(), BITS)


def test_no_bits_fail():
    with pytest.raises(LongRunError):
        longrun.sample(triangle(), TOP, Budget(), 0)


def test_shut_eye_fails():
    with pytest.raises(LongRunError, match="bathtub points"):
        longrun.bathtub(triangle(), TOP, Budget(random_jitter=0, offset=0, noise=0.2, dcc_residual=0), BITS)


def test_tail_without_errors_fails():
    # noiseless, the triangle goes from no errors straight to half the transitions
    with pytest.raises(LongRunError, match="bathtub points"):
        longrun.bathtub(triangle(), TOP, QUIET, BITS)


def write_log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


FIGURES = {"pre_code": 3, "post_code": 15, "tail_code": 4, "timing_margin_ui": 0.31, "longrun_timing_margin_ui": 0.29,
           "eye_height_1e12_mv": 33.0, "longrun_eye_height_1e12_mv": 21.7, "prbs31_bits_log2": 20,
           "longrun_left_fit_errors": 4000, "longrun_right_fit_errors": 3000}


def test_comparison_rows_keep_the_order_and_the_sign(tmp_path):
    slow = write_log(tmp_path / "ss_hot", [f"{k} = {v}" for k, v in FIGURES.items()])
    fast = write_log(tmp_path / "ff_cold", [f"{k} = {v}" for k, v in
                                            {**FIGURES, "longrun_timing_margin_ui": 0.35}.items()])
    rows = longrun.comparison_rows([slow, fast])
    assert [row["corner"] for row in rows] == ["ss_hot", "ff_cold"]
    assert rows[0]["margin_difference_ui"] == pytest.approx(-0.02)
    assert rows[1]["margin_difference_ui"] == pytest.approx(0.04)
    assert rows[0]["prbs31_bits"] == 1048576
    table = longrun.comparison_table(rows)
    assert "   * - ss_hot" in table and "0.290" in table and "0.350" in table


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(LongRunError, match="missing"):
        longrun.comparison_rows([tmp_path / "tt"])
    garbled = write_log(tmp_path / "ss_cold", ["timing_margin_ui = 0.3", "transmitter: crashed"])
    with pytest.raises(LongRunError, match="name = value"):
        longrun.comparison_rows([garbled])
    short = write_log(tmp_path / "ff_hot", ["timing_margin_ui = 0.3", "post_code = 15", "pre_code = 2"])
    with pytest.raises(LongRunError, match="lacks"):
        longrun.comparison_rows([short])
    nan = write_log(tmp_path / "ss_hot", [f"{k} = {v}" for k, v in {**FIGURES, "prbs31_bits_log2": "nan"}.items()])
    with pytest.raises(LongRunError, match="not finite"):
        longrun.comparison_rows([nan])
    with pytest.raises(LongRunError):
        longrun.comparison_rows([])


# MODEL BENCH

def test_model_bench_runs_the_long_run_on_an_open_eye():
    pulses = triangle()
    choice = model.choose(pulses, Budget())
    assert choice.best.height > 0
    figures = transmitter.long_run_figures(pulses, choice, Budget(), BITS)
    assert figures["prbs31_bits"] == BITS
    assert 0 < figures["longrun_timing_margin_ui"] < 1


def test_model_bench_leaves_the_long_run_out_of_a_closed_eye(capsys):
    # the cursors either side are as large as the peak
    pulses = shaped({-1: 0.1, 0: 0.1, 1: 0.1, 2: 0.1})
    choice = model.choose(pulses, Budget())
    assert choice.best.height < 0
    with pytest.raises(LongRunError):
        longrun.run(pulses, choice.codes, Budget(), BITS)
    assert transmitter.long_run_figures(pulses, choice, Budget(), BITS) == {}
    assert "eye at 1e-12 is closed" in capsys.readouterr().err


def test_figures_read_past_the_progress_lines(tmp_path):
    folder = write_log(tmp_path / "tt", ["[13:45:04] pulse runs for the model", *(f"{k} = {v}" for k, v in FIGURES.items())])
    assert longrun.read_figures(folder)["eye_height_1e12_mv"] == 33.0
    with (folder / "command.log").open("a") as handle:
        handle.write("[13:45] not a progress line\n")
    with pytest.raises(LongRunError, match="not a 'name = value' line"):
        longrun.read_figures(folder)
