import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from durbridge import driver_decks as decks
from durbridge import driver_figures as figures
from durbridge import netlist, spice
from durbridge.measure import MeasureError

sys.path.insert(0, str(decks.ROOT / "bench"))
import cm as cm_bench  # noqa: E402
import swing as swing_bench  # noqa: E402

UI = 62.5e-12
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def nrz(bits, levels, ui=UI, step=1e-12, edge=15e-12, overshoot=0.0):
    """A pad waveform: each bit's level, linear 15 ps edges, and a spike that decays after each edge."""
    levels = np.asarray(levels, float)
    t = np.arange(0, len(bits) * ui, step)
    v = np.full_like(t, levels[0])
    for k in range(1, len(bits)):
        change = levels[k] - levels[k - 1]
        if change:
            begin = k * ui
            v += change * np.clip((t - begin) / edge, 0, 1)
            after = t - begin - edge
            v += np.where(after > 0, np.sign(change) * overshoot * np.exp(-after / 8e-12), 0)
    return t, v


# SWING

def test_settled_swing_reads_the_long_runs_not_the_overshoot():
    bits = [0] * 8 + [1] * 7 + [0, 1, 0, 1] + [0] * 6 + [1, 0, 1, 1]
    levels = [0.2 if b else -0.2 for b in bits]
    t, v = nrz(bits, levels, overshoot=0.1)
    assert figures.peak_to_peak(t, v, 8 * UI, t[-1]) > 0.45
    assert figures.settled_swing(t, v, UI, 0, t[-1]) == pytest.approx(0.4, rel=0.01)


def test_settled_swing_takes_high_less_low():
    bits = [0] * 6 + [1] * 6 + [0] * 6 + [1, 0]
    levels = [0.1 if b else -0.3 for b in bits]
    t, v = nrz(bits, levels)
    assert figures.settled_swing(t, v, UI, 0, t[-1]) == pytest.approx(0.4, rel=0.01)


def test_settled_swing_needs_a_run():
    bits = [0, 1] * 12
    t, v = nrz(bits, [0.2 if b else -0.2 for b in bits])
    with pytest.raises(MeasureError):
        figures.settled_swing(t, v, UI, 0, t[-1])


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1]])
def test_lowest_seed_is_found_in_either_order(order):
    values = {1: 331.0, 2: 298.5, 3: 402.0}
    swings = {seed: values[seed] for seed in order}
    assert figures.lowest_seed(swings, [1, 2, 3]) == (2, 298.5)


def test_lowest_seed_takes_the_lower_of_two_not_the_first():
    assert figures.lowest_seed({7: 350.0, 4: 175.0}, [4, 7]) == (4, 175.0)
    assert figures.lowest_seed({4: 350.0, 7: 175.0}, [4, 7]) == (7, 175.0)


@pytest.mark.parametrize("swings", [{}, {1: 300.0}, {1: 300.0, 2: float("nan")}])
def test_lowest_seed_refuses_a_missing_or_broken_seed(swings):
    with pytest.raises(MeasureError):
        figures.lowest_seed(swings, [1, 2])


def test_seed_figures_count_the_seeds_and_give_the_sigma():
    swings = {seed: 300.0 + (10.0 if seed % 2 else -10.0) for seed in decks.SEEDS}
    found = swing_bench.seed_figures(swings, [0.01, -0.01] * 5)
    assert found["mismatch_seeds"] == 20 and found["mismatch_sigma_mv"] == pytest.approx(10.0)
    assert found["swing_seeds_min_mvppd"] == 290.0 and found["lowest_seed"] == 2
    assert found["swing_seeds_sigma_pct"] == pytest.approx(10 / 300 * 100)
    assert found["offset_std_mv"] == pytest.approx(10.0) and found["offsets_per_seed"] == 0.5


def test_seeded_swing_needs_the_wire_load_told(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WFAC", raising=False)
    with pytest.raises(SystemExit):
        swing_bench.own_wire_loads()
    monkeypatch.setenv("SIGNOFF_WFAC", "2.0")
    assert not swing_bench.own_wire_loads()
    monkeypatch.setenv("SIGNOFF_WFAC", "1.0")
    assert swing_bench.own_wire_loads()


def test_flat_pad_has_no_pattern():
    t = np.linspace(0, 2e-9, 500)
    with pytest.raises(MeasureError):
        figures.settled_swing(t, np.full_like(t, 0.1), UI, 0, t[-1])


def test_window_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        figures.peak_to_peak(t, t, 0.5e-9, 2e-9)


def test_transition_peaks_find_sign_and_time():
    bits = [0] * 4 + [1] * 4 + [0] * 3
    t, v = nrz(bits, [0.2 if b else -0.2 for b in bits], overshoot=0.2)
    peaks = figures.transition_peaks(t, v, UI, 0, t[-1])
    assert [sign for _, sign in peaks] == [1, -1]
    assert 4 * UI < peaks[0][0] < 5.2 * UI
    assert 8 * UI < peaks[1][0] < 9.2 * UI


# CONDUCTING SWITCH

@pytest.mark.parametrize("currents, side", [
    ({"p": -7.8e-5, "n": -2.9e-11}, "p"),
    ({"p": -2.9e-11, "n": -7.8e-5}, "n"),
    ({"p": 8.0e-5, "n": 2.8e-5}, "p"),
    ({"p": 2.8e-5, "n": 8.0e-5}, "n"),
])
def test_conducting_switch_is_the_larger_current_either_way(currents, side):
    assert figures.conducting(currents) == side


@pytest.mark.parametrize("currents", [{"p": 1e-5}, {"p": 0.0, "n": 0.0}, {"p": np.nan, "n": 1e-5}, {}])
def test_conducting_switch_refuses_bad_currents(currents):
    with pytest.raises(MeasureError):
        figures.conducting(currents)


# DE-EMPHASIS

def pattern_0011(transition, steady, periods=8):
    bits = [0, 0, 1, 1] * periods
    levels = []
    for k, bit in enumerate(bits):
        changed = k == 0 or bits[k - 1] != bit
        size = transition if changed else steady
        levels.append(size if bit else -size)
    return nrz(bits, levels)


def test_0011_levels_give_the_tap_ratio():
    t, v = pattern_0011(0.2 * 40 / 32, 0.2 * 24 / 32)
    transition, steady = figures.transition_and_steady(t, v, UI, 2 * UI, t[-1])
    assert transition == pytest.approx(0.5, rel=0.01)
    assert transition / steady == pytest.approx(40 / 24, rel=0.01)


def test_0011_keeps_a_smaller_transition_bit():
    t, v = pattern_0011(0.1, 0.2)
    transition, steady = figures.transition_and_steady(t, v, UI, 2 * UI, t[-1])
    assert transition / steady == pytest.approx(0.5, rel=0.02)


def test_0011_reads_at_the_phases_given():
    # the bit before each crossing 0.4 high, the bit after it 0.2, on a 0011 pattern
    t, v = pattern_0011(0.2, 0.4)
    first, second = figures.transition_and_steady(t, v, UI, 2 * UI, t[-1], phases=(0.75, 1.5))
    assert second / first == pytest.approx(2.0, rel=0.02)
    with pytest.raises(MeasureError):
        figures.transition_and_steady(t, v, UI, 2 * UI, t[-1], phases=(1.25, 1.5))


def test_0011_refuses_another_pattern():
    bits = [0, 1] * 16
    t, v = nrz(bits, [0.2 if b else -0.2 for b in bits])
    with pytest.raises(MeasureError):
        figures.transition_and_steady(t, v, UI, 2 * UI, t[-1])


def test_deemphasis_of_the_additive_tap():
    posts = np.arange(16)
    db = figures.deemphasis_db(32 + posts, 32 - posts)
    assert db[0] == 0
    assert db[8] == pytest.approx(4.437, abs=1e-3)
    summary = figures.deemphasis_summary(db)
    assert summary["max_db"] == pytest.approx(8.83, abs=0.01)
    assert summary["step_max_db"] == pytest.approx(db[15] - db[14])


@pytest.mark.parametrize("where", [1, 9])
def test_deemphasis_step_found_anywhere(where):
    db = np.arange(12) * 0.5
    db[where:] += 0.8
    summary = figures.deemphasis_summary(db)
    assert summary["step_max_db"] == pytest.approx(1.3)
    assert summary["step_min_db"] == pytest.approx(0.5)


def test_deemphasis_step_counts_a_fall():
    summary = figures.deemphasis_summary([0, 0.5, 1.0, -0.2, 0.3])
    assert summary["step_max_db"] == pytest.approx(1.2)
    assert summary["step_min_db"] == pytest.approx(-1.2)


@pytest.mark.parametrize("transition, steady", [([1, 2], [1]), ([1, 2], [1, 0]), ([1, np.nan], [1, 1]), ([], [])])
def test_deemphasis_refuses_bad_levels(transition, steady):
    with pytest.raises(MeasureError):
        figures.deemphasis_db(transition, steady)


# PRE-SHOOT

def test_preshoot_of_the_additive_pre_tap():
    pres = np.arange(8)
    db = figures.preshoot_db(32 + pres, 32 - pres)
    assert db[0] == 0
    assert db[7] == pytest.approx(20 * np.log10(39 / 25), abs=1e-9)
    assert db[7] == pytest.approx(3.863, abs=1e-3)
    summary = figures.deemphasis_summary(db)
    assert summary["max_db"] == pytest.approx(db[7])
    assert summary["step_max_db"] == pytest.approx(db[7] - db[6])
    assert summary["step_max_db"] == pytest.approx(0.566, abs=1e-3)


def test_preshoot_reads_the_bit_before_over_the_steady_run():
    # the steady run larger than the bit before: a pre tap of the wrong sign reads negative
    assert figures.preshoot_db([25.0], [39.0])[0] == pytest.approx(-3.863, abs=1e-3)
    assert figures.preshoot_db([39.0], [25.0])[0] == pytest.approx(3.863, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_preshoot_summary_finds_the_largest_either_way(order):
    pres = np.arange(8)
    db = figures.preshoot_db(32 + pres, 32 - pres)[::order]
    summary = figures.deemphasis_summary(db)
    assert summary["max_db"] == pytest.approx(3.863, abs=1e-3)
    assert summary["step_max_db"] == pytest.approx(0.566, abs=1e-3)


@pytest.mark.parametrize("before, steady", [([1, 2], [1]), ([1, 2], [1, 0]), ([1, np.nan], [1, 1]), ([], []),
                                            ([1, -2], [1, 1]), ([1, np.inf], [1, 1])])
def test_preshoot_refuses_bad_levels(before, steady):
    with pytest.raises(MeasureError):
        figures.preshoot_db(before, steady)


# RETURN LOSS

def test_return_loss_known_answers():
    assert figures.return_loss_db([50, 200]) == pytest.approx([-9.542, -9.542], abs=1e-3)
    assert figures.return_loss_db([100 + 100j])[0] == pytest.approx(20 * np.log10(abs(100j / (200 + 100j))))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_return_loss_over_keys_and_band(order):
    frequency = np.linspace(0.1e9, 10e9, 100)
    z = {"a": np.full(100, 80 + 0j), "b": np.full(100, 90 + 0j)}
    z["b"][40] = 60
    z["a"][95] = 10  # above 8 GHz, left out
    loss, f, key = figures.worst_return_loss(frequency, {k: z[k] for k in order}, 8e9)
    assert key == "b"
    assert f == pytest.approx(frequency[40])
    assert loss == pytest.approx(20 * np.log10(40 / 160))


def test_return_loss_sweep_must_reach_the_band_edge():
    frequency = np.linspace(0.1e9, 6e9, 10)
    with pytest.raises(MeasureError):
        figures.worst_return_loss(frequency, {"a": np.full(10, 90 + 0j)}, 8e9)


# COMMON MODE

def test_cm_target_codes():
    assert figures.cm_target(0.7, 1) == pytest.approx(0.35)
    assert figures.cm_target(0.64, 3) == pytest.approx(0.34)
    with pytest.raises(ValueError):
        figures.cm_target(0.7, 4)


@pytest.mark.parametrize("errors", [[3.0, -25.0, 20.0], [20.0, 3.0, -25.0]])
def test_worst_error_by_magnitude(errors):
    assert figures.worst_error([{"error": e} for e in errors])["error"] == -25.0


@pytest.mark.parametrize("records", [[], [{"error": np.nan}]])
def test_worst_error_refuses_nothing_or_nan(records):
    with pytest.raises(MeasureError):
        figures.worst_error(records)


def test_mirror_shift_of_balanced_weak_inversion_pairs():
    # two pairs of tail current I at balance: each side has gm = I / (2 n UT), the reference
    # sides feed the diode with I, so a 1 % ratio error moves the CM by 2 n UT x 1 %
    nut = 1.3 * 0.02585
    tail = 0.5e-6
    g = tail / (2 * nut)
    shift = figures.mirror_shift(0.01, -tail, [(g, g, 0.0), (g, g, 0.0)])
    assert shift == pytest.approx(-0.01 * 2 * nut)
    assert abs(figures.mirror_shift(0.01, tail, [(g, g, 2 * g), (g, g, 2 * g)])) == pytest.approx(2 * abs(shift))


def test_mirror_shift_refuses_a_dead_pair():
    with pytest.raises(MeasureError):
        figures.mirror_shift(0.01, 1e-6, [(0.0, 1e-5, 0.0)])


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0, -1.0])
def test_any_mirror_ratio_is_a_figure_not_a_bench_failure(ratio):
    assert cm_bench.offset_error({"delvtrand_vth_shift_mv": -10.0, "mirror_ratio": ratio}) is None


@pytest.mark.parametrize("shift", [-10.6, -9.4, 10.0, -20.0, float("nan")])
def test_delvtrand_off_its_amount_fails_the_bench(shift):
    error = cm_bench.offset_error({"delvtrand_vth_shift_mv": shift, "mirror_ratio": 1.0})
    assert error and "delvtrand" in error


def test_delvtrand_within_five_percent_passes():
    for shift in (-10.4, -9.6):
        assert cm_bench.offset_error({"delvtrand_vth_shift_mv": shift}) is None


def test_time_average_weights_uneven_steps():
    t = np.array([0, 1, 1.001, 1.002, 1.003, 2.0]) * 1e-9
    v = np.array([0, 0, 1, 1, 1, 1.0])
    assert figures.time_average(t, v, 0, 2e-9) == pytest.approx(0.4995 + 0.0005, abs=1e-3)


# STATIC SWEEP

def sweep_rows(codes, cm=0.35, vdd=0.7):
    """Rows of a static sweep at the given CM codes; the hi copy sits 5 mV over the lo one."""
    count = len(codes)
    return {"v(txp_lo)": np.full(count, cm), "v(txn_lo)": np.full(count, cm),
            "v(txp_hi)": np.full(count, cm + 0.01), "v(txn_hi)": np.full(count, cm),
            "v(cm0)": np.array([vdd * (c & 1) for c in codes]), "v(cm1)": np.array([vdd * (c >> 1) for c in codes])}


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_static_records_place_each_row_by_its_cm_pins(order):
    rows = {"reset": [sweep_rows(order)], "block": [sweep_rows(order[:2]), sweep_rows(order[2:])]}
    records = cm_bench.static_records(rows, 0.7, "test")
    found = {(r["tap"], r["code"], r["data"]): r["error"] for r in records}
    assert len(found) == 16
    # each code is judged against its own target
    assert found[("block", 3, "lo")] == pytest.approx((0.35 - figures.cm_target(0.7, 3)) * 1e3)
    assert found[("block", 2, "lo")] == pytest.approx((0.35 - figures.cm_target(0.7, 2)) * 1e3)
    assert found[("reset", 1, "lo")] == pytest.approx(0.0, abs=1e-9)
    assert found[("reset", 3, "hi")] - found[("reset", 3, "lo")] == pytest.approx(5.0)


@pytest.mark.parametrize("codes", [[0, 1, 2], [0, 1, 2, 2]])
def test_static_records_refuse_a_sweep_that_missed_a_code(codes):
    rows = {"reset": [sweep_rows([0, 1, 2, 3])], "block": [sweep_rows(codes)]}
    with pytest.raises(spice.SimulationError):
        cm_bench.static_records(rows, 0.7, "test")


def test_static_records_refuse_a_cm_pin_between_levels():
    rows = {"reset": [sweep_rows([0, 1, 2, 3])], "block": [sweep_rows([0, 1, 2, 3])]}
    rows["block"][0]["v(cm1)"][2] = 0.35
    with pytest.raises(spice.SimulationError):
        cm_bench.static_records(rows, 0.7, "test")


def test_static_body_refuses_a_code_write_that_moves_another_pin():
    from types import SimpleNamespace
    from durbridge import codes
    reset = {pin: 0 for pin in codes.PINS} | {"en": 1, "cm0": 1, "tail2": 1}
    # Q = 3, P = 18 at tail code 3
    table = {"reset": reset, "block": reset | {"pre0": 1, "pre1": 1, "post1": 1, "post2": 1, "post3": 1,
                                               "post4": 1, "tail0": 1, "tail1": 1, "tail2": 0}}
    cm_table = {code: reset | {"cm0": code & 1, "cm1": code >> 1} for code in range(4)}
    corner = SimpleNamespace(vdd=0.7)
    body = cm_bench.static_body(corner, table, cm_table, "block")
    assert "vcode_post4 post4 0 0.7" in body and "vcode_cm0 cm0 0 0" in body
    assert "vcode_pre1 pre1 0 0.7" in body and "vcode_tail2 tail2 0 0" in body
    table["block"] = table["block"] | {"en": 0}
    with pytest.raises(codes.CodeError):
        cm_bench.static_body(corner, table, cm_table, "block")


# DECKS

CELLS = """\
.subckt unit a b vdd vss
NTOP[1] a b vdd vdd pmos_lvt l=20n nfin=4
NTOP[0] a b vdd vdd pmos_lvt l=20n nfin=4
NBOT a b vss vss nmos_lvt l=20n nfin=2
R1 a b {rfac* 1k }
CW1 a 0 {0.15f*cfac*wfac}
.ends
"""

LEVEL = """\
.subckt block a b vdd vss
x1 a b vdd vss unit
x2 a b vdd
+ vss unit
x3 a b vdd vss unit
.ends block
"""


def test_mismatch_netlist_gives_each_device_its_own_offset():
    text, offsets = decks.mismatch_netlist(CELLS, LEVEL, 0.01, seed=3)
    assert len(offsets) == 9
    assert len(set(offsets.values())) == 9
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert devices[0].startswith("NTOP_1 ") and devices[0].endswith("delvtrand={dv_ntop_1_}")
    assert all("delvtrand={dv_" in line for line in devices)
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 3 and all(line.count("dv_") == 3 for line in instances)
    again, same = decks.mismatch_netlist(CELLS, LEVEL, 0.01, seed=3)
    assert same == offsets and again == text
    _, other = decks.mismatch_netlist(CELLS, LEVEL, 0.01, seed=4)
    assert other != offsets


def test_mismatch_offsets_have_the_sigma_asked():
    level = ".subckt block a b vdd vss\n" + "".join(f"x{k} a b vdd vss unit\n" for k in range(700)) + ".ends\n"
    _, offsets = decks.mismatch_netlist(CELLS, level, 0.01, seed=1)
    assert np.std(list(offsets.values())) == pytest.approx(0.01, rel=0.06)


OTHER = """\
.subckt other a vss
NONE a a vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_drawn_cells_alone_take_offsets_and_keep_their_draws():
    level = LEVEL.replace(".ends block", "x4 a vss other\n.ends block")
    _, alone = decks.mismatch_netlist(CELLS, LEVEL, 0.01, seed=5)
    cells, levels, drawn = decks.drawn_netlist(CELLS + OTHER, level, 0.01, 5, {"unit"})
    assert drawn == alone
    assert "NONE a a vss vss nmos_lvt l=20n nfin=1" in cells.splitlines()
    assert "x4 a vss other" in levels.splitlines()


def test_drawing_on_a_cell_that_is_not_there_fails():
    with pytest.raises(ValueError, match="nokit_cell"):
        decks.drawn_netlist(CELLS, LEVEL, 0.01, 5, {"unit", "nokit_cell"})


def test_mismatch_refuses_merged_devices():
    merged = netlist.merge_devices(netlist.read_subckts(CELLS)["unit"])
    with pytest.raises(ValueError):
        decks.mismatch_netlist(merged, LEVEL, 0.01, seed=1)


def test_header_loses_rshunt_and_keeps_the_rest():
    header = "* tt\n.include models.pm\n.option seed=1 rshunt=1e8\n.options RSHUNT=1e9\n.temp 25\n.param vdd=0.7\n"
    text = decks.without_rshunt(header)
    assert "rshunt" not in text.lower()
    assert ".option seed=1" in text and ".temp 25" in text and ".param vdd=0.7" in text


def test_plain_names_for_the_probe_syntax():
    assert decks.plain_name("NSENSEP[9]") == "NSENSEP_9"
    assert decks.plain_name("NTOP") == "NTOP"


def test_pattern_data_sends_the_next_bit_on_dpre_and_the_previous_on_dpost():
    lines = decks.pattern_data([0, 1, 1, 0], 1e-9, 0.7)
    pre, main, post = lines[0], lines[2], lines[4]
    assert [line.split()[0] for line in lines[::2]] == ["vdpre", "vdmain", "vdpost"]
    edges = {name: [float(w) for w in line.split("pwl(")[1].rstrip(")").split()[::2]]
             for name, line in (("pre", pre), ("main", main), ("post", post))}
    assert edges["main"] == pytest.approx([0, 1e-9 + UI, 1e-9 + UI + 12e-12, 1e-9 + 3 * UI, 1e-9 + 3 * UI + 12e-12])
    assert np.array(edges["post"][1:]) - np.array(edges["main"][1:]) == pytest.approx([UI] * 4)
    assert np.array(edges["main"][1:]) - np.array(edges["pre"][1:]) == pytest.approx([UI] * 4)
    assert all(line.endswith(" 50") for line in lines[1::2])


def test_pattern_data_refuses_a_start_without_a_ui_for_dpre():
    with pytest.raises(ValueError):
        decks.pattern_data([0, 1], UI / 2, 0.7)


def test_static_data_holds_dpre_at_the_main_bit_unless_given():
    assert decks.static_data(1, 0, 0.7) == ["vdpre dpre_source 0 0.7", "rdpre dpre_source dpre 50",
                                            "vdmain dmain_source 0 0.7", "rdmain dmain_source dmain 50",
                                            "vdpost dpost_source 0 0", "rdpost dpost_source dpost 50"]
    assert decks.static_data(1, 1, 0.7, "b", pre=0)[0] == "vdpre_b dpre_b_source 0 0"


def test_read_values_needs_every_name(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(txp) = 2.5e-01\nv(txn) = 4.5e-01\n")
    assert decks.read_values(path, ["v(txp)", "v(txn)"]) == {"v(txp)": 0.25, "v(txn)": 0.45}
    with pytest.raises(spice.SimulationError):
        decks.read_values(path, ["v(txp)", "v(rxp)"])
    path.write_text("v(txp) = 2.5e-01\nIndex v(txn)\n")
    with pytest.raises(spice.SimulationError):
        decks.read_values(path, ["v(txp)"])
    path.write_text("v(txp) = nan\n")
    with pytest.raises(spice.SimulationError):
        decks.read_values(path, ["v(txp)"])
    with pytest.raises(spice.SimulationError):
        decks.read_values(tmp_path / "none.txt", ["v(txp)"])


def test_merged_netlist_keeps_one_instance_a_group(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("unit", "bridge_unit"))
    level = tmp_path / "level.sp"
    level.write_text(LEVEL.replace("unit", "bridge_unit").replace("vdd\n+ vss", "vdd vss"))
    text = decks.product_netlist(cells, levels=(level,))
    assert "bridge_unit_x3" in text
    assert sum(1 for line in text.splitlines() if line.startswith("x")) == 1
    assert "NTOP a b vdd vdd pmos_lvt l=20n nfin=4 m=2" in text
    # the scaled copy carries the merged array, one device for the two
    assert "NTOP a b vdd vdd pmos_lvt l=20n nfin=4 m={3*(2)}" in text


# DELVTRAND IN THE KIT'S BSIM-CMG

def test_delvtrand_moves_the_threshold_by_the_amount_written(tmp_path):
    deck = tmp_path / "vt.sp"
    deck.write_text("\n".join([
        "delvtrand on one device",
        f".include {PDK / 'models/ngspice/7nm_TT.pm'}",
        ".temp 25",
        "vg g 0 0", "vd0 d0 0 0.7", "vd1 d1 0 0.7", "vd2 d2 0 0.7",
        "N0 d0 g 0 0 nmos_lvt l=20n nfin=1",
        "N1 d1 g 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01",
        "N2 d2 g 0 0 nmos_lvt l=20n nfin=1 delvtrand=-0.02",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "dc vg 0 0.7 0.25m", "wrdata vt.dat i(vd0) i(vd1) i(vd2)",
        f"echo {spice.END_MARK}", ".endc", ".end", ""]))
    spice.run(deck, tmp_path)
    data = spice.read_table(tmp_path / "vt.dat", ["i(vd0)", "i(vd1)", "i(vd2)"], scale="v-sweep")
    vth = [np.interp(1e-6, -data[n], data["v-sweep"]) for n in ("i(vd0)", "i(vd1)", "i(vd2)")]
    assert vth[0] == pytest.approx(0.250, abs=0.002)
    # a positive delvtrand lowers the threshold by the same amount
    assert vth[1] - vth[0] == pytest.approx(-0.010, abs=2e-4)
    assert vth[2] - vth[0] == pytest.approx(0.020, abs=4e-4)


@pytest.mark.parametrize("script", ["swing.py", "cm.py", "settle.py"])
def test_command_bench_without_corner_fails(script):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(decks.ROOT / "bench" / script)], env=env, capture_output=True,
                          text=True)
    assert proc.returncode != 0
    assert "SIGNOFF_HEADER" in proc.stderr


# READING RUNS

RAW = """\
Title: test
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(txp)\tvoltage
\t2\tv(xdriver.xcore.nmain)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t2.500000000000000e+01
\t4.0e-01
\t3.0e-01
\t-1.0e-03

 1\t-4.000000000000000e+01
\t4.1e-01
\t3.2e-01
\t-1.1e-03
"""


def test_raw_last_point_gives_node_voltages(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(RAW)
    assert spice.read_raw_last(path) == {"txp": 0.41, "xdriver.xcore.nmain": 0.32}


@pytest.mark.parametrize("text", [RAW.replace("Values:", "Numbers:"), RAW[:RAW.rindex("\t3.2e-01")],
                                  RAW.replace("\t4.1e-01", "\t4.1e-01 junk")])
def test_raw_that_is_cut_or_garbled_fails(tmp_path, text):
    path = tmp_path / "start.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw_last(path)


def test_rows_from_a_one_point_sweep(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text(" temp-sweep v(txp_t) v(txn_t)\n 2.5e+01 4.0e-01 2.0e-01\n")
    rows = decks.read_rows(path, ["v(txp_t)", "v(txn_t)"])
    assert rows["v(txp_t)"][0] == 0.4 and rows["temp-sweep"][0] == 25
    with pytest.raises(spice.SimulationError):
        decks.read_rows(path, ["v(txp_t)"], count=2)
    with pytest.raises(spice.SimulationError):
        decks.read_rows(path, ["v(txp_s)"])


@pytest.mark.parametrize("temp, text", [(25, "temp 25 25 1"), (-40, "temp 25 -40 -16.25"), (125, "temp 25 125 25")])
def test_warm_sweep_ends_at_the_corner(temp, text):
    assert decks.warm_sweep(temp) == text


def test_instance_path_through_the_levels():
    levels = ".subckt core a b\nxmain0 a b unit\nxcmfb a b cmfb\n.ends core\n" \
             ".subckt driver a b\nxcore a b core\n.ends driver\n"
    assert decks.instance_path(levels, "xcmfb") == "xcore.xcmfb"
    with pytest.raises(ValueError):
        decks.instance_path(levels, "xpost3_0")


# OPERATING POINT FALLBACKS

def _failed_run(cpu):
    error = decks.spice.SimulationError("no operating point")
    error.cpu, error.log = cpu, f"Error: {decks.OP_FAILED}.\n"
    return error


def test_run_either_takes_the_sparse_solver_when_both_orders_fail(tmp_path, monkeypatch):
    seen = []

    def run(folder, name, text):
        seen.append(text)
        Path(folder, f"{name}.log").write_text(text)
        if "sparse" not in text:
            raise _failed_run(2.0)
        return "solved", 3.0

    monkeypatch.setattr(decks, "run", run)
    log, cpu = decks.run_either(tmp_path, "nominal", lambda options: f".options {options}", "klu reltol=1e-5")
    assert (log, cpu) == ("solved", 7.0)
    assert seen == [".options klu reltol=1e-5" + decks.SOURCE_FIRST, ".options klu reltol=1e-5",
                    ".options sparse reltol=1e-5"]
    assert (tmp_path / "nominal_source_first.log").is_file() and (tmp_path / "nominal_klu.log").is_file()


def test_run_either_stops_at_the_first_order_that_solves(tmp_path, monkeypatch):
    seen = []

    def run(folder, name, text):
        seen.append(text)
        Path(folder, f"{name}.log").write_text(text)
        if decks.SOURCE_FIRST in text:
            raise _failed_run(1.0)
        return "solved", 4.0

    monkeypatch.setattr(decks, "run", run)
    assert decks.run_either(tmp_path, "nominal", lambda options: options, "klu") == ("solved", 5.0)
    assert seen == ["klu" + decks.SOURCE_FIRST, "klu"]


def test_run_either_raises_when_every_solver_fails(tmp_path, monkeypatch):
    def run(folder, name, text):
        Path(folder, f"{name}.log").write_text(text)
        raise _failed_run(1.0)

    monkeypatch.setattr(decks, "run", run)
    with pytest.raises(decks.spice.SimulationError):
        decks.run_either(tmp_path, "nominal", lambda options: options, "klu")


def test_run_either_passes_other_failures_on(tmp_path, monkeypatch):
    def run(folder, name, text):
        raise decks.spice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(decks, "run", run)
    with pytest.raises(decks.spice.SimulationError, match="exited"):
        decks.run_either(tmp_path, "nominal", lambda options: options, "klu")
