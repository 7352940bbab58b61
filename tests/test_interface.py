from pathlib import Path

import numpy as np
import pytest

from durbridge import interface, lane
from durbridge.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "interface_budget.sp"


@pytest.fixture
def budget():
    return interface.read(CASE)


def test_budget_values(budget):
    assert budget["clkrx_slow"] == pytest.approx(31e-12)
    assert budget["clkrx_fast"] == pytest.approx(17e-12)
    assert budget["clk2out_load"] == pytest.approx(1.5e-15)
    assert budget["d_early_slow"] == pytest.approx(210e-12)
    assert budget["d_late_fast"] == pytest.approx(190e-12)


def test_project_budget_reads():
    budget = interface.read()
    assert set(budget) == set(interface.NAMES)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param clkrx_fast = 17p", ".param clkrx_fast = 17"), "unreadable"),
    (lambda text: text.replace(".param clkrx_fast = 17p", "clkrx_fast 17p"), "unreadable"),
    (lambda text: text.replace(".param clkrx_fast = 17p\n", ""), "lacks clkrx_fast"),
    (lambda text: text + ".param clkrx_fast = 18p\n", "twice"),
    (lambda text: text + ".param clkrx_typical = 18p\n", "unknown"),
    (lambda text: text.replace("1.5f", "1.5p"), "wrong unit"),
    (lambda text: text.replace("= 31p", "= 31f"), "wrong unit"),
    (lambda text: text.replace("d_late_fast = 190p", "d_late_fast = 110p"), "closes before"),
    (lambda text: text.replace("clkrx_slow = 31p", "clkrx_slow = -31p"), "negative"),
    (lambda text: text.replace("clk2out_load = 1.5f", "clk2out_load = 0f"), "not positive"),
])
def test_garbled_budget_fails(tmp_path, change, message):
    path = tmp_path / "interface.sp"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(interface.BudgetError, match=message):
        interface.read(path)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(interface.BudgetError, match="missing"):
        interface.read(tmp_path / "none.sp")


def test_window_by_process(budget):
    slow, fast, typical = (interface.window(budget, p) for p in ("ss", "ff", "tt"))
    assert (slow.early, slow.late, slow.clkrx) == pytest.approx((210e-12, 340e-12, 31e-12))
    assert (fast.early, fast.late, fast.clkrx) == pytest.approx((120e-12, 190e-12, 17e-12))
    assert (typical.early, typical.late, typical.clkrx) == pytest.approx((165e-12, 265e-12, 24e-12))
    with pytest.raises(interface.BudgetError):
        interface.window(budget, "sf")


def test_lane_runs_late_at_slow_early_at_fast_middle_at_typical(budget):
    assert interface.lane_change(budget, "ss") == pytest.approx((340e-12, 31e-12))
    assert interface.lane_change(budget, "ff") == pytest.approx((120e-12, 17e-12))
    assert interface.lane_change(budget, "tt") == pytest.approx((215e-12, 24e-12))


def test_lane_delay_is_the_arrival_less_the_bridges_and_the_stand_in(budget):
    plan = lane.at_budget(lane.Plan(post_code=8, dcc_code=128), budget, "ss", rise=10e-12, fall=14e-12)
    assert plan.d_change == pytest.approx(340e-12)
    assert plan.d_rise == pytest.approx(340e-12 - 31e-12 - 2e-12 - 10e-12)
    assert plan.d_fall == pytest.approx(340e-12 - 31e-12 - 2e-12 - 14e-12)
    assert plan.clk2out_load == pytest.approx(1.5e-15)


def test_logic_delays_only_d():
    plan = lane.Plan(post_code=8, dcc_code=128, d_change=300e-12, d_rise=250e-12, d_fall=246e-12,
                     clk2out_load=2e-15)
    lines = lane.logic(plan, 0.7)
    delays = [line for line in lines if line.startswith("adelay_")]
    assert sorted(delays) == sorted(f"adelay_d{i} h_d{i} hd_d{i} routed" for i in range(8))
    (model,) = [line for line in lines if "d_buffer" in line]
    assert "rise_delay=2.5000e-10" in model and "fall_delay=2.4600e-10" in model
    (out,) = [line for line in lines if line.startswith("aout")]
    assert "hd_d0" in out and "h_post0" in out and "h_d0 " not in out
    assert "cclk2out_logic clk2out 0 2.0000e-15" in lines


def test_logic_without_delay_leaves_the_host_directly():
    lines = lane.logic(lane.Plan(post_code=8, dcc_code=128), 0.7)
    assert not any("d_buffer" in line or line.startswith("adelay_") for line in lines)
    assert not any(line.startswith("cclk2out_logic") for line in lines)


def test_logic_refuses_a_negative_delay():
    with pytest.raises(Exception, match="positive"):
        lane.logic(lane.Plan(post_code=8, dcc_code=128, d_rise=-5e-12, d_fall=20e-12), 0.7)


def test_change_times_from_the_latest_clk2p_edge():
    t = np.arange(0, 3e-9, 0.5e-12)
    edges = 100e-12 + 500e-12 * np.arange(6)
    first = np.where(((t - 100e-12 - 123e-12) // 500e-12) % 2 == 1, 0.7, 0.0)
    second = np.where(((t - 100e-12 - 200e-12) // 500e-12) % 2 == 1, 0.7, 0.0)
    for pins in ([first, second], [second, first]):
        found = lane.change_times(t, pins, edges, 0.35)
        assert found.min() == pytest.approx(123e-12, abs=0.5e-12)
        assert found.max() == pytest.approx(200e-12, abs=0.5e-12)


def test_change_times_need_a_change():
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        lane.change_times(t, [np.zeros_like(t)], [100e-12, 600e-12], 0.35)
    with pytest.raises(MeasureError):
        lane.change_times(t, [np.zeros_like(t)], [], 0.35)


def test_stand_in_log():
    log = "rise_delay           =  1.234000e-11\nfall_delay           =  9.870000e-12\n"
    assert lane.read_stand_in(log) == pytest.approx((12.34e-12, 9.87e-12))
    with pytest.raises(MeasureError):
        lane.read_stand_in("rise_delay = 1.2e-11\n")
    with pytest.raises(MeasureError):
        lane.read_stand_in("rise_delay = 1.2e-11\nfall_delay = 0\n")
