import numpy as np
import pytest

from durbridge import measure, refload
from durbridge.prbs import prbs7
from waveforms import clock, nrz

UI = refload.UI
VDD = 0.7


def record(plan, skew=0.0, delay=0.5e-9, amplitude=0.2, injected=6e-12, bits=None):
    """Pads carrying the plan's pattern, the first bit delay after the first word, with odd
    UIs longer than even ones by skew; and the bench clock with its injected mismatch."""
    bits = refload.pattern(8 * plan.words) if bits is None else bits
    # the pads sit low before the first bit, as at the operating point
    line = np.concatenate([np.zeros(4, dtype=bits.dtype), bits])
    offsets = np.where(np.arange(line.size) % 2 == 1, skew / 2, 0.0)
    start = plan.first_word + delay - 4 * UI
    t_data, v_data = nrz(line, UI, amplitude=amplitude, edge=12e-12, start=start, offsets=offsets)
    t = np.arange(0, plan.stop, 0.25e-12)
    v = np.interp(t, t_data, v_data)
    t_clock, v_clock = clock(125e-12, 62.5e-12 + injected / 2, int(plan.stop / 125e-12) + 2)
    return {"time": t, "v(txp)": 0.35 + v / 2, "v(txn)": 0.35 - v / 2,
            "v(clk8p_src)": np.interp(t, t_clock, v_clock)}, bits


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_known_skew_either_way(skew):
    plan = refload.Plan()
    data, bits = record(plan, skew=skew)
    mismatch, injected, (start, stop), swing = refload.analyse(data, plan, VDD, bits)
    assert mismatch == pytest.approx(abs(skew), abs=0.05e-12)
    assert injected == pytest.approx(6e-12, abs=0.1e-12)
    assert stop - start == pytest.approx(127 * UI)
    assert swing == pytest.approx(0.4, abs=0.01)


def test_clean_pads_read_no_mismatch():
    plan = refload.Plan()
    data, bits = record(plan)
    assert refload.analyse(data, plan, VDD, bits)[0] == pytest.approx(0.0, abs=0.02e-12)


def test_window_opens_after_the_first_one_and_the_settle_time():
    plan = refload.Plan()
    data, bits = record(plan, delay=0.6e-9)
    first_one = np.flatnonzero(bits)[0]
    _, _, (start, _), _ = refload.analyse(data, plan, VDD, bits)
    assert start == pytest.approx(plan.first_word + 0.6e-9 + first_one * UI + plan.settle, abs=1e-12)


def test_first_bit_later_than_allowed_fails():
    plan = refload.Plan()
    data, bits = record(plan, delay=plan.latency + 0.1e-9)
    with pytest.raises(measure.MeasureError, match="later than"):
        refload.analyse(data, plan, VDD, bits)


@pytest.mark.parametrize("case", ["flat", "nan", "short"])
def test_records_that_cannot_be_judged_fail(case):
    plan = refload.Plan()
    data, bits = record(plan)
    if case == "flat":
        data["v(txp)"] = data["v(txn)"] - 0.1
    elif case == "nan":
        data["v(txp)"][1000] = np.nan
    else:
        keep = data["time"] < plan.stop - 40 * UI
        data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(measure.MeasureError):
        refload.analyse(data, plan, VDD, bits)


def test_pattern_is_the_logics_prbs7_from_its_first_one():
    bits = refload.pattern(254)
    assert bits[0] == 1
    assert np.array_equal(bits[:127], bits[127:])
    first = int(np.flatnonzero(prbs7(127))[0])
    assert np.array_equal(bits[:127 - first], prbs7(127)[first:])
    assert np.all(bits[7:] == bits[:-7] ^ bits[1:-6])


def test_data_sources_send_the_pattern_word_by_word_through_the_kit_buffers():
    plan = refload.Plan()
    bits = refload.pattern(8 * plan.words)
    lines = refload.data_sources(plan, VDD, bits)
    for i, pin in enumerate(refload.DATA):
        assert f"xb_{pin} 0 vddl l_{pin} {pin} {refload.lane.KIT_BUFFER}" in lines
        source = next(line for line in lines if line.startswith(f"vdata_{pin} l_{pin} 0 pwl("))
        values = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        middle = plan.first_word + (np.arange(plan.words) + 0.5) * refload.CLK2_PERIOD
        sent = np.interp(middle, times, levels) > VDD / 2
        assert np.array_equal(sent, bits.reshape(plan.words, 8)[:, i].astype(bool))
        assert levels[0] == 0


def test_data_sources_refuse_a_pattern_of_the_wrong_length():
    plan = refload.Plan()
    with pytest.raises(refload.RefLoadError):
        refload.data_sources(plan, VDD, refload.pattern(8 * plan.words - 1))


def test_deck_loads_the_pads_with_the_receiver_alone():
    from durbridge.codes import PINS

    plan = refload.Plan()
    levels = {pin: int(pin == "dcc7") for pin in PINS}
    ports = refload.padterm.slice_ports()
    text = refload.deck(plan, "h.spice", "", "", levels, ports, VDD, refload.pattern(8 * plan.words))
    lines = text.splitlines()
    assert "xreceiver txp txn rxload" in lines
    assert not any(line.startswith("xchannel") for line in lines)
    assert not any("channel" in line for line in lines if line.startswith(".include"))
    assert f"vcode_dcc7 l_dcc7 0 {VDD}" in lines
    assert f"tran {plan.step:.3e} {plan.stop:.4e} 0 {plan.step:.3e}" in lines
    assert plan.step == refload.lane.Plan.step


def test_missing_cells_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt clkrx a b\n.ends clkrx\n")
    with pytest.raises(refload.RefLoadError, match="lacks the cells"):
        refload.run("h.spice", cells, tmp_path / "run", VDD, {"post": 15, "dcc": 128})
