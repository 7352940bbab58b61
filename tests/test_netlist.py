import subprocess
from pathlib import Path

import pytest

from durbridge import netlist

ROOT = Path(__file__).resolve().parent.parent

GOOD = """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a mid vss nmos_lvt l=20n nfin=2
N3 mid a vss vss nmos_lvt l=20n nfin=2
R1 y out {rfac* 42.5 }
C1 out vss {cfac* 15f }
CW1 mid 0 {0.15f*cfac*wfac}
CW2 out 0 {0.15f*cfac*wfac}
.ends
"""


def leaf(text):
    (sub,) = netlist.read_subckts(text).values()
    return netlist.check_leaf(sub)


def test_good_leaf_passes():
    assert leaf(GOOD) == []


@pytest.mark.parametrize("old, new, words", [
    ("nmos_lvt l=20n nfin=2\nN3", "nmos_rvt l=20n nfin=2\nN3", "not lvt"),
    ("pmos_lvt l=20n", "pmos_lvt l=40n", "gate length"),
    ("{rfac* 42.5 }", "42.5", "rfac"),
    ("{cfac* 15f }", "15f", "cfac"),
    ("CW1 mid 0 {0.15f*cfac*wfac}\n", "", "net mid carries 0"),
    ("CW2 out 0", "CW2 mid 0", "net mid carries 2"),
    ("R1 y out", "B1 y out", "kind B"),
    ("N3 mid a vss", "N3 mid a net3", "unnamed"),
    ("CW2 out 0 {0.15f*cfac*wfac}", "CW2 out 0 {0.15f*cfac*wfac}\nCW3 y 0 {0.15f*cfac*wfac}", "port y carries"),
])
def test_each_rule_break_is_found(old, new, words):
    assert old in GOOD
    problems = leaf(GOOD.replace(old, new, 1))
    assert any(words in p for p in problems), problems


# RESISTORS OF 1 MOHM OR MORE

@pytest.mark.parametrize("text, ohms", [
    ("10meg", 10e6),
    ("10Meg", 10e6),
    ("2g", 2e9),
    ("4.7k", 4700.0),
    ("42.5", 42.5),
    ("1e8", 1e8),
    ("2.5E-3", 2.5e-3),
    ("10M", 10e-3),
    (".5kohm", 500.0),
])
def test_spice_number(text, ohms):
    assert netlist.spice_number(text) == pytest.approx(ohms, rel=1e-12)


@pytest.mark.parametrize("text", ["", "meg", "1..2", "1.2.3", "k10", "1 k"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        netlist.spice_number(text)


@pytest.mark.parametrize("value, passes", [
    ("999.9k", True),
    ("1000k", False),
    ("0.999meg", True),
    ("1meg", False),
    ("100meg", False),
    ("0.001g", False),
    ("0.000999g", True),
    ("999999", True),
    ("1000000", False),
    ("9.99e5", True),
    ("1e6", False),
    ("1e+08", False),
    ("10M", True),
])
def test_resistor_bound(value, passes):
    problems = leaf(GOOD.replace("{rfac* 42.5 }", f"{{rfac* {value} }}", 1))
    assert (not any("1 Mohm" in p for p in problems)) == passes, problems
    assert all("rfac" not in p for p in problems)


def test_bare_large_resistor_fails_twice():
    problems = leaf(GOOD.replace("{rfac* 42.5 }", "100meg", 1))
    assert any("1 Mohm" in p for p in problems) and any("rfac" in p for p in problems)


@pytest.mark.parametrize("value", ["{rfac* big }", "{rfac*rfac}", "{rfac* 1k * 2 }"])
def test_unreadable_resistor_fails(value):
    problems = leaf(GOOD.replace("{rfac* 42.5 }", value, 1))
    assert any("can't be read" in p for p in problems), problems


def test_unterminated_subckt_fails():
    with pytest.raises(ValueError):
        netlist.read_subckts(".subckt a x\nN1 x x x x nmos_lvt l=20n nfin=1\n")


LEVEL = """
.subckt top in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
C1 mid 0 {0.15f*cfac*wfac}
.ends
"""


def test_level_rules():
    (sub,) = netlist.read_subckts(LEVEL).values()
    assert netlist.check_level(sub, {"inv"}) == []
    assert any("not a known" in p for p in netlist.check_level(sub, {"buf"}))
    (bad,) = netlist.read_subckts(LEVEL.replace("C1 mid", "C1 out")).values()
    problems = netlist.check_level(bad, {"inv"})
    assert any("net mid carries 0" in p for p in problems)
    assert any("port out carries" in p for p in problems)
    top = netlist.check_level(bad, {"inv"}, top=True)
    assert any("net in carries 0" in p for p in top)


# MERGES

UNIT = """
.subckt unit a b vss
N1 a g vss vss nmos_lvt l=20n nfin=4
R1 a g {rfac* 1k }
C1 g 0 {0.15f*cfac*wfac}
.ends
"""


def test_merge_parallel_groups_identical_instances():
    cells = netlist.read_subckts(UNIT)
    level = "\n".join(
        [".subckt drv a b c vss"]
        + [f"xm{i} a b vss unit" for i in range(4)]
        + ["xo c b vss unit", ".ends"]
    )
    merged, extra = netlist.merge_parallel(level, cells, {"unit"})
    assert merged.count("unit_x4") == 1 and "xo c b vss unit" in merged
    assert "xm1 " not in merged
    scaled = netlist.read_subckts(extra)["unit_x4"]
    text = "\n".join(scaled.lines)
    assert "m={4*(1)}" in text and "{(rfac* 1k )/4}" in text and "{4*(0.15f*cfac*wfac)}" in text


def test_merge_keeps_instances_on_different_nets():
    cells = netlist.read_subckts(UNIT)
    level = ".subckt drv a b c vss\nx1 a b vss unit\nx2 c b vss unit\n.ends\n"
    merged, extra = netlist.merge_parallel(level, cells, {"unit"})
    assert "x1 a b vss unit" in merged and "x2 c b vss unit" in merged and "_x" not in extra


def test_merge_devices_counts_an_array():
    text = ".subckt arr d g s\n" + "".join(
        f"N1[{i}] d g s s nmos_lvt l=20n nfin=1\n" for i in range(10)
    ) + "N2 d s s s nmos_lvt l=20n nfin=1\n.ends\n"
    (sub,) = netlist.read_subckts(text).values()
    merged = netlist.merge_devices(sub)
    assert "N1 d g s s nmos_lvt l=20n nfin=1 m=10" in merged
    assert merged.count("nmos_lvt") == 2


def test_merged_array_keeps_its_index_where_the_name_is_taken():
    text = ".subckt arr d g s\nN1[1] d g s s nmos_lvt l=20n nfin=1\nN1[0] d g s s nmos_lvt l=20n nfin=1\n" \
           "N1 d s s s nmos_lvt l=20n nfin=2\n.ends\n"
    (sub,) = netlist.read_subckts(text).values()
    merged = netlist.merge_devices(sub)
    assert "N1[1] d g s s nmos_lvt l=20n nfin=1 m=2" in merged and "N1 d s s s nmos_lvt l=20n nfin=2" in merged


# BUILT CELLS AND LEVELS

def _built_cells():
    return sorted((ROOT / "build" / "cells").glob("*.spice"))


@pytest.mark.parametrize("path", _built_cells(), ids=lambda p: p.stem)
def test_every_leaf_cell_keeps_the_rules(path):
    subs = netlist.read_subckts(path.read_text())
    assert list(subs) == [path.stem]
    assert netlist.check_leaf(subs[path.stem]) == []


def test_every_schematic_is_built():
    sources = {p.stem for p in (ROOT / "cells").glob("*.sch")}
    assert sources and sources == {p.stem for p in _built_cells()}


def test_every_level_keeps_the_rules():
    cells = {p.stem for p in _built_cells()}
    levels = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        levels.update(netlist.read_subckts(path.read_text()))
    known = cells | set(levels)
    assert "txslice" in levels
    for sub in levels.values():
        assert netlist.check_level(sub, known, top=sub.name == "txslice") == [], sub.name


# SUPPLY SPLIT

SPLIT = """
* a slice of two levels under the top
.subckt core in out vdd vss
* drivers
xdrive0 in mid vdd vss inv
xdrive1 in mid vdd vss inv
xbias bias
+ vdd vss bias_gen
xout mid out vdd
+ vss inv
xpad out vss pad
C1 mid 0 {0.15f*cfac*wfac}
.ends core
.subckt mid in out vdd vss
xcore in out vdd vss core
.ends mid
.subckt top in out sense vdd vss
xmid in out vdd vss mid
xsense out sense vdd vss inv
.ends top
"""

SPLIT_BLOCKS = [
    netlist.SupplyBlock("vdd_drive", "core", ("xdrive0", "xdrive1")),
    netlist.SupplyBlock("vdd_rest", "core"),
    netlist.SupplyBlock("vdd_sense", "top", ("xsense",)),
]


def split_lines():
    text = netlist.split_supply(SPLIT, SPLIT_BLOCKS)
    return {line.split()[0]: line for line in text.splitlines()}, text


def test_split_moves_named_instances_and_the_rest_to_their_supplies():
    lines, _ = split_lines()
    assert lines["xdrive0"] == "xdrive0 in mid vdd_drive vss inv"
    assert lines["xdrive1"] == "xdrive1 in mid vdd_drive vss inv"
    assert lines["xbias"] == "xbias bias vdd_rest vss bias_gen"
    assert lines["xout"] == "xout mid out vdd_rest vss inv"
    assert lines["xpad"] == "xpad out vss pad"
    assert lines["xsense"] == "xsense out sense vdd_sense vss inv"


def test_split_threads_the_supplies_up_two_levels():
    _, text = split_lines()
    subckts = netlist.read_subckts(text)
    assert subckts["core"].ports == ["in", "out", "vdd", "vss", "vdd_drive", "vdd_rest"]
    assert subckts["mid"].ports == ["in", "out", "vdd", "vss", "vdd_drive", "vdd_rest"]
    assert subckts["mid"].lines == ["xcore in out vdd vss vdd_drive vdd_rest core"]
    assert subckts["top"].ports == ["in", "out", "sense", "vdd", "vss", "vdd_drive", "vdd_rest", "vdd_sense"]
    assert subckts["top"].lines[0] == "xmid in out vdd vss vdd_drive vdd_rest mid"
    assert netlist.leaves_on(text, "top", "vdd") == []
    assert netlist.leaves_on(text, "top", "vdd_drive") == ["xmid.xcore.xdrive0", "xmid.xcore.xdrive1"]
    assert netlist.leaves_on(text, "top", "vdd_rest") == ["xmid.xcore.xbias", "xmid.xcore.xout"]
    assert netlist.leaves_on(SPLIT, "top", "vdd") == [
        "xmid.xcore.xdrive0", "xmid.xcore.xdrive1", "xmid.xcore.xbias", "xmid.xcore.xout", "xsense"]


def test_split_survives_the_parallel_merge():
    cells = netlist.read_subckts(UNIT.replace("unit a b vss", "inv a b vdd vss").replace("a g vss vss", "a g vdd vss"))
    merged, extra = netlist.merge_parallel(netlist.split_supply(SPLIT, SPLIT_BLOCKS), cells, {"inv"})
    assert "xdrive0 in mid vdd_drive vss inv_x2" in merged.splitlines()
    assert "xdrive1" not in merged and "inv_x2" in extra


@pytest.mark.parametrize("blocks, words", [
    ([netlist.SupplyBlock("vdd_drive", "core", ("xdrive0", "xdrive9"))], "no instance xdrive9"),
    ([netlist.SupplyBlock("vdd_drive", "driver_core", ("xdrive0",))], "no subcircuit driver_core"),
    ([netlist.SupplyBlock("vdd_drive", "core", ("xpad",))], "not an instance on vdd"),
    ([netlist.SupplyBlock("vdd_drive", "core", ("C1",))], "not an instance on vdd"),
    ([netlist.SupplyBlock("vdd_drive", "core", ("xdrive0",)),
      netlist.SupplyBlock("vdd_other", "core", ("xdrive0",))], "xdrive0 in core is in vdd_drive"),
    ([netlist.SupplyBlock("vdd_drive", "mid", ("xcore",)), netlist.SupplyBlock("vdd_rest", "mid")],
     "no other instance on vdd in mid"),
    ([netlist.SupplyBlock("vdd_drive", "core", ("xdrive0",)),
      netlist.SupplyBlock("vdd_drive", "top", ("xsense",))], "distinct"),
])
def test_split_with_a_wrong_block_fails(blocks, words):
    with pytest.raises(ValueError, match=words):
        netlist.split_supply(SPLIT, blocks)


def test_leaves_on_a_missing_top_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.leaves_on(SPLIT, "txslice", "vdd")
