import re
import shutil
from pathlib import Path

import pytest

from durbridge import flow, interface
from durbridge.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
SLOW = CASES / "slow"


def read(name):
    return (SLOW / f"{name}.rpt").read_text()


def reverse_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return "".join(blocks[:1] + blocks[:0:-1])


# INTERFACE BUDGET

def test_budget_known_answer():
    assert flow.read_budget(CASES / "interface_budget.sp") == {
        "clkrx_slow": 41.0, "clkrx_fast": 17.5, "clk2out_load": 2.5,
        "d_early_slow": 180.0, "d_late_slow": 345.0, "d_early_fast": 95.0, "d_late_fast": 212.0,
    }


def test_project_budget_reads():
    assert set(flow.read_budget(ROOT / "spice/interface.sp")) == set(interface.NAMES)


@pytest.mark.parametrize("old, new", [
    (".param clkrx_fast = 17.5p\n", ""),
    ("clkrx_fast = 17.5p", "clkrx_fast = 17.5"),
    ("clkrx_fast = 17.5p", "clkrx_fast = 17.5f"),
    ("clk2out_load = 2.5f", "clk2out_load = 2.5p"),
    ("d_late_fast = 212p", "d_late_fast = 2l2p"),
    ("d_late_fast = 212p", "d_late_fast 212p"),
    ("d_late_fast = 212p", "d_late_fast = 90p"),
    ("* LOGIC CLOCK PIN", "LOGIC CLOCK PIN"),
    (".param clk2out_load = 2.5f", ".param clk2out_load = 2.5f\n.param clk2out_load = 3f"),
])
def test_budget_missing_or_garbled_line_fails(tmp_path, old, new):
    text = (CASES / "interface_budget.sp").read_text()
    assert old in text
    (tmp_path / "budget.sp").write_text(text.replace(old, new))
    with pytest.raises(FlowError):
        flow.read_budget(tmp_path / "budget.sp")


def test_missing_budget_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_budget(tmp_path / "interface.sp")


# CONSTRAINTS

def test_constraint_values_by_corner():
    budget = flow.read_budget(CASES / "interface_budget.sp")
    assert flow.constraint_values(budget, "slow") == {"clkrx": 41, "d_early": 180, "d_late": 345}
    assert flow.constraint_values(budget, "fast") == {"clkrx": 17.5, "d_early": 95, "d_late": 212}
    # the flow's hold edge carries the slow latency: 95 + 41 - 17.5
    assert flow.constraint_values(budget, "flow") == {"clkrx": 41, "d_early": 118.5, "d_late": 345}
    with pytest.raises(FlowError):
        flow.constraint_values(budget, "typical")


def test_sdc_puts_the_budget_ahead_of_the_template(tmp_path):
    budget = flow.read_budget(CASES / "interface_budget.sp")
    flow.write_sdc(budget, "fast", ROOT / "flow/txlogic.sdc", tmp_path / "run.sdc")
    text = (tmp_path / "run.sdc").read_text()
    assert text.startswith("set clkrx 17.5\nset d_early 95\nset d_late 212\n\n")
    assert text.endswith((ROOT / "flow/txlogic.sdc").read_text())


# OPENSTA REPORTS

def test_worst_slack_known_answer():
    assert flow.worst_slack(read("worst_max"), "max") == 34.49
    assert flow.worst_slack(read("worst_min"), "min") == 21.247


@pytest.mark.parametrize("text, delay", [
    ("", "max"),
    ("worst slack max 34.490\nworst slack max 30.000\n", "max"),
    ("worst slack max INF\n", "max"),
    ("worst slack max 3x.49\n", "max"),
    ("worst slack min 21.247\n", "max"),
])
def test_worst_slack_garbled_fails(text, delay):
    with pytest.raises(FlowError):
        flow.worst_slack(text, delay)


def test_setup_path_known_answer():
    (path,) = flow.timing_paths(read("derated_max"))
    assert (path.start, path.end, path.delay, path.clock) == ("d[7]$_DFF_PN0_", "d[7]", "max", "clk2g")
    assert path.slack == pytest.approx(71.257446)
    assert path.required == pytest.approx(329.999969)
    assert path.clock_port == pytest.approx(30.0)
    assert path.from_clock_port == pytest.approx(228.742523)
    # the inverter after QN and the flow's port buffer, not the clock tree before the flop
    assert path.cells_after_start == 2


def test_hold_path_known_answer():
    (path,) = flow.timing_paths(read("derated_min"))
    assert (path.end, path.delay) == ("d[4]", "min")
    assert path.slack == pytest.approx(21.247406)
    assert path.from_clock_port == pytest.approx(191.247406)


@pytest.mark.parametrize("old, new", [
    ("71.257446   slack (MET)", "81.257446   slack (MET)"),
    ("71.257446   slack (MET)", "71.257446   slack (VIOLATED)"),
    ("   0.000000   30.000000 ^ clk2g (in)\n", ""),
    ("             258.742523   data arrival time\n", ""),
    ("Path Type: max\n", ""),
    ("clock clk2g (rise edge)", "clock clk2g"),
])
def test_garbled_path_fails(old, new):
    text = read("derated_max")
    assert old in text
    with pytest.raises(FlowError):
        flow.timing_paths(text.replace(old, new))


def test_truncated_or_empty_path_report_fails():
    text = read("derated_max")
    for cut in ("", text[:text.index("data required time")]):
        with pytest.raises(FlowError):
            flow.timing_paths(cut)


def test_derate_known_answer():
    late = flow.derate_factor(read("underated_max"), read("derated_max"))
    early = flow.derate_factor(read("underated_min"), read("derated_min"))
    # delays from the clk2g port, after over before; the 30 ps source latency is not derated
    assert late == pytest.approx((258.742523 - 30) / (247.849991 - 30), abs=1e-9)
    assert early == pytest.approx((221.247406 - 30) / (231.313065 - 30), abs=1e-9)
    assert late == pytest.approx(1.05, abs=1e-5)
    assert early == pytest.approx(0.95, abs=1e-5)


def test_derate_on_another_path_fails():
    with pytest.raises(FlowError):
        flow.derate_factor(read("underated_max"), read("derated_min"))


def test_net_load_known_answer():
    assert flow.net_load(read("clk2g_net"), "clk2g") == 1.551


@pytest.mark.parametrize("old, new", [
    ("Net clk2g", "Net clk4g"),
    (" Wire capacitance: 1.026\n", ""),
    ("Total capacitance: 1.407-1.551", "Total capacitance: 1.407-1.951"),
    ("Pin capacitance: 0.381-0.526", "Pin capacitance: 0.381-O.526"),
])
def test_garbled_net_report_fails(old, new):
    text = read("clk2g_net")
    assert old in text
    with pytest.raises(FlowError):
        flow.net_load(text.replace(old, new), "clk2g")


# DETAILED ROUTE

def test_route_violations_known_answer(tmp_path):
    log = (CASES / "route.log").read_text()
    assert flow.route_violations(log, CASES / "route_drc.rpt") == 2
    (tmp_path / "clean.rpt").write_text("")
    clean = log.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(clean, tmp_path / "clean.rpt") == 0


@pytest.mark.parametrize("old, new, report", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "route_drc.rpt"),
    ("Number of violations = ", "Violations: ", "route_drc.rpt"),
    ("Number of violations = 2.", "Number of violations = 3.", "route_drc.rpt"),
    ("", "", "missing.rpt"),
])
def test_route_that_cannot_be_read_fails(old, new, report):
    log = (CASES / "route.log").read_text()
    assert old in log
    with pytest.raises(FlowError):
        flow.route_violations(log.replace(old, new), CASES / report)


# FIGURES

def test_corner_figures_known_answer():
    figures = flow.corner_figures(SLOW)
    assert (figures["setup"], figures["hold"]) == (34.49, 21.247)
    assert (figures["d_setup"], figures["d_hold"]) == (71.257, 21.247)
    assert figures["d_arrival_max"] == pytest.approx(258.743 - 30)
    assert figures["d_arrival_min"] == pytest.approx(221.247 - 30)
    assert figures["late"] == pytest.approx(1.05, abs=1e-5)
    assert figures["early"] == pytest.approx(0.95, abs=1e-5)
    assert (figures["d_cells"], figures["clk2g_load"], figures["cells"]) == (2, 1.551, 1509)


def test_corner_figures_pick_the_worst_in_either_order(tmp_path):
    shutil.copytree(SLOW, tmp_path, dirs_exist_ok=True)
    for name in ("d_max", "d_min"):
        text = read(name)
        assert reverse_paths(text) != text
        (tmp_path / f"{name}.rpt").write_text(reverse_paths(text))
    assert flow.corner_figures(tmp_path) == flow.corner_figures(SLOW)


@pytest.mark.parametrize("name", flow.REPORT_FILES)
def test_corner_figures_missing_report_fails(tmp_path, name):
    shutil.copytree(SLOW, tmp_path, dirs_exist_ok=True)
    (tmp_path / f"{name}.rpt").unlink()
    with pytest.raises(FlowError):
        flow.corner_figures(tmp_path)


def test_corner_figures_need_every_d_bit(tmp_path):
    shutil.copytree(SLOW, tmp_path, dirs_exist_ok=True)
    blocks = re.split(r"^(?=Startpoint: )", read("d_max"), flags=re.MULTILINE)
    (tmp_path / "d_max.rpt").write_text("".join(blocks[:-1]))
    with pytest.raises(FlowError):
        flow.corner_figures(tmp_path)


def corner(**changes):
    figures = {"setup": 30.0, "hold": 20.0, "late": 1.05, "early": 0.95, "d_setup": 70.0, "d_hold": 20.0,
               "d_arrival_max": 230.0, "d_arrival_min": 190.0, "d_cells": 2, "clk2g_load": 1.5, "cells": 1500}
    return figures | changes


def test_figures_take_the_worse_corner_in_either_order():
    first = corner(setup=12.0, early=0.952, clk2g_load=1.7, d_cells=1)
    second = corner(setup=40.0, late=1.049, clk2g_load=1.4)
    for slow, fast in ((first, second), (second, first)):
        out = flow.figures({"slow": slow, "fast": fast}, 0, 2.0)
        assert out["setup_slack_slow_ps"] == slow["setup"]
        assert out["setup_slack_fast_ps"] == fast["setup"]
        assert out["derate_pct"] == pytest.approx(4.8)
        assert out["clk2g_load_ff"] == 1.7
        assert out["clk2g_load_margin_ff"] == pytest.approx(0.3)
        assert out["d_cells_after_flop"] == 2


def test_figures_need_both_corners_of_one_netlist():
    with pytest.raises(FlowError):
        flow.figures({"slow": corner()}, 0, 2.0)
    with pytest.raises(FlowError):
        flow.figures({"slow": corner(), "fast": corner(cells=1501)}, 0, 2.0)


# TIMING OF ONE FLOP
# OpenSTA with the project's SDC and timing script on one lvt flop from clk2g
# to d[0], at the slow corner's Liberty. It fails where sta is missing.

def one_flop(folder, budget_text):
    folder.mkdir()
    (folder / "interface.sp").write_text(budget_text)
    budget = flow.read_budget(folder / "interface.sp")
    flow.write_sdc(budget, "slow", ROOT / "flow/txlogic.sdc", folder / "txlogic.sdc")
    liberty = flow.liberty_files(ROOT / "flow/config.mk", folder)
    flow.run_sta(ROOT / "flow/sta.tcl", liberty["slow"], CASES / "txlogic_one_flop.v", None,
                 folder / "txlogic.sdc", folder)
    (setup,) = flow.timing_paths((folder / "d_max.rpt").read_text())
    (hold,) = flow.timing_paths((folder / "d_min.rpt").read_text())
    return budget, setup, hold


def test_clkrx_delay_counts_once_in_the_d_slack(tmp_path):
    text = (ROOT / "spice/interface.sp").read_text()
    later = re.sub(r"(?m)^(\.param clkrx_slow = )([\d.]+)p",
                   lambda match: f"{match.group(1)}{float(match.group(2)) + 50:g}p", text)
    assert later != text

    budget, setup, hold = one_flop(tmp_path / "budget", text)
    _, setup_later, hold_later = one_flop(tmp_path / "later", later)

    assert setup_later.slack - setup.slack == pytest.approx(-50, abs=0.5)
    assert hold_later.slack - hold.slack == pytest.approx(50, abs=0.5)
    # the window counts from clk2p, so the slack is the edge against the arrival there
    assert setup.slack == pytest.approx(budget["d_late_slow"] - setup.arrival, abs=0.01)
    assert hold.slack == pytest.approx(hold.arrival - budget["d_early_slow"], abs=0.01)
    assert setup.arrival - setup.from_clock_port == pytest.approx(budget["clkrx_slow"])
    assert setup.cells_after_start == 1


# PORTS IN THE CONSTRAINTS AND THE PIN PLACEMENT

def logic_ports(direction):
    """{name: width} of txlogic's ports of one direction."""
    text = (ROOT / "rtl/txlogic.sv").read_text()
    found = re.findall(rf"^\s*{direction}\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", text, flags=re.MULTILINE)
    return {name: int(top or 0) + 1 for top, name in found}


def port_names(pattern, text):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    assert found, pattern
    return {name.split("[")[0] for group in found for name in group.split()}


def test_every_output_is_timed_or_declared_false_once():
    text = (ROOT / "flow/txlogic.sdc").read_text()
    groups = [
        port_names(r"^set data_ports \[get_ports \{([^}]*)\}\]", text),
        port_names(r"^set read_ports \[get_ports \{([^}]*)\}\]", text),
        port_names(r"^set_false_path -to \[get_ports \{([^}]*)\}\]", text),
        port_names(r"^create_generated_clock .*\[get_ports (\w+)\]$", text),
    ]
    named = [name for group in groups for name in group]
    assert sorted(named) == sorted(set(named)), "a port is constrained twice"
    assert set(named) == set(logic_ports("output"))
    assert {"pslverr", "prdata"} <= groups[1] and {"pre", "post"} <= groups[2]



# SLICE-FACING PINS IN THE ROUTED DEF

PINS_DEF = CASES / "pins.def"
LEFT_EDGE_PIN = "        + LAYER M4 ( -42 -12 ) ( 42 12 )\n        + PLACED ( 42 {y} ) N ;"


def pins_text():
    return PINS_DEF.read_text()


def move_pin(text, name, shape):
    """The DEF with one pin's shape and placement replaced."""
    old = f"    - {name} + NET {name} + DIRECTION "
    start = text.index(old)
    start = text.index("        + LAYER", start)
    end = text.index(";", start) + 1
    return text[:start] + shape + text[end:]


def on_top(x):
    return f"        + LAYER M5 ( -12 -42 ) ( 12 42 )\n        + PLACED ( {x} 23958 ) N ;"


def on_bottom(x):
    return f"        + LAYER M5 ( -12 -42 ) ( 12 42 )\n        + PLACED ( {x} 42 ) N ;"


def pin_statements_reversed(text):
    head, rest = text.split("PINS 11 ;\n")
    body, tail = rest.split("END PINS")
    statements = re.split(r"(?m)^(?=    - )", body)
    return head + "PINS 11 ;\n" + "".join(statements[::-1]) + "END PINS" + tail


def test_pins_on_the_left_edge_read_zero():
    placements = flow.slice_pin_placements(pins_text())
    assert [pin.name for pin in placements] == ["clk2g"] + [f"d[{bit}]" for bit in range(8)]
    clock = placements[0]
    assert clock.box == pytest.approx((0.0, 11.988, 0.084, 12.012))
    assert (clock.edge, clock.edge_distance) == ("left", 0.0)
    assert flow.pin_figures(placements) == {"slice_pin_edge_distance_um": 0.0, "slice_pins": 9}


def test_pin_on_the_top_edge_reads_its_x_distance():
    text = move_pin(pins_text(), "d[3]", on_top(7512))
    placements = {pin.name: pin for pin in flow.slice_pin_placements(text)}
    assert placements["d[3]"].edge == "top"
    assert placements["d[3]"].edge_distance == pytest.approx(7.5)
    assert flow.pin_figures(placements.values())["slice_pin_edge_distance_um"] == 7.5


def test_clock_pin_off_the_edge_is_counted():
    text = move_pin(pins_text(), "clk2g", on_bottom(10012))
    figures = flow.pin_figures(flow.slice_pin_placements(text))
    assert figures == {"slice_pin_edge_distance_um": 10.0, "slice_pins": 9}


@pytest.mark.parametrize("near, far", [("d[3]", "d[5]"), ("d[5]", "d[3]")])
def test_farthest_pin_in_either_order(near, far):
    text = move_pin(pins_text(), near, on_top(7512))
    text = move_pin(text, far, on_bottom(15012))
    for order in (text, pin_statements_reversed(text)):
        assert order != pins_text()
        assert flow.pin_figures(flow.slice_pin_placements(order))["slice_pin_edge_distance_um"] == 15.0


def test_distance_counts_from_the_die_edge_in_its_units():
    text = move_pin(pins_text(), "d[3]", on_top(7512))
    shifted = re.sub(r"\+ PLACED \( (\d+) ", lambda match: f"+ PLACED ( {int(match.group(1)) + 1000} ", text)
    shifted = shifted.replace("DIEAREA ( 0 0 ) ( 20000 24000 )", "DIEAREA ( 1000 0 ) ( 21000 24000 )")
    assert flow.pin_figures(flow.slice_pin_placements(shifted))["slice_pin_edge_distance_um"] == 7.5
    halved = text.replace("MICRONS 1000", "MICRONS 2000")
    assert flow.pin_figures(flow.slice_pin_placements(halved))["slice_pin_edge_distance_um"] == 3.75


@pytest.mark.parametrize("orientation, distance", [("N", 0.1), ("S", 0.184), ("W", 0.172), ("FN", 0.184)])
def test_pin_shape_follows_its_orientation(orientation, distance):
    shape = f"        + LAYER M4 ( -84 -12 ) ( 0 12 )\n        + PLACED ( 184 12000 ) {orientation} ;"
    text = move_pin(pins_text(), "clk2g", shape)
    (clock,) = flow.slice_pin_placements(text, ["clk2g"])
    assert clock.edge_distance == pytest.approx(distance)


def drop_pin(text, name):
    start = text.index(f"    - {name} + NET")
    end = text.index(";", start) + 2
    return text[:start] + text[end:]


@pytest.mark.parametrize("change", [
    lambda text: drop_pin(text, "d[6]").replace("PINS 11 ;", "PINS 10 ;"),
    lambda text: drop_pin(text, "clk2g").replace("PINS 11 ;", "PINS 10 ;"),
    lambda text: drop_pin(text, "d[6]"),
    lambda text: text.replace("PLACED ( 42 3576 ) N", "PLACED ( 4x2 3576 ) N"),
    lambda text: text.replace("PLACED ( 42 3576 ) N", "PLACED ( 42 3576 ) Q"),
    lambda text: text.replace("        + PLACED ( 42 3576 ) N ;", "        ;"),
    lambda text: text.replace("PLACED ( 42 3576 ) N ;", "PLACED ( 42 3576 ) N"),
    lambda text: text.replace("        + LAYER M4 ( -42 -12 ) ( 42 12 )\n        + PLACED ( 42 3576 )",
                              "        + PLACED ( 42 3576 )"),
    lambda text: text.replace("+ LAYER M4 ( -42 -12 ) ( 42 12 )\n        + PLACED ( 42 3576 )",
                              "+ POLYGON M4 ( -42 -12 ) ( 42 -12 ) ( 0 12 )\n        + PLACED ( 42 3576 )"),
    lambda text: text.replace("PLACED ( 42 3576 )", "PLACED ( 20 3576 )"),
    lambda text: text.replace("    - d[4] + NET d[4]", "    - d[3] + NET d[4]"),
    lambda text: text.replace("DIEAREA ( 0 0 ) ( 20000 24000 ) ;\n", ""),
    lambda text: text.replace("DIEAREA ( 0 0 ) ( 20000 24000 )", "DIEAREA ( 0 0 ) ( 20000 24000 ) ( 0 24000 )"),
    lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),
    lambda text: text.replace("END PINS", "END PIN"),
    lambda text: "",
])
def test_missing_or_garbled_pin_fails(change):
    text = change(pins_text())
    assert text != pins_text()
    with pytest.raises(FlowError):
        flow.pin_figures(flow.slice_pin_placements(text))


def test_no_pins_read_fails():
    with pytest.raises(FlowError):
        flow.pin_figures([])
