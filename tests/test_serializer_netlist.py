from pathlib import Path

import pytest

from durbridge import netlist

ROOT = Path(__file__).resolve().parent.parent
SERIALIZER = ROOT / "spice" / "serializer.sp"
SLICE = ROOT / "spice" / "txslice.sp"

CODE_PINS = ("pre0 pre1 pre2 post0 post1 post2 post3 post4 tail0 tail1 tail2 cm0 cm1").split()
DRIVER_PORTS = ["dpre", "dmain", "dpost", *CODE_PINS, "en", "iref", "txp", "txn", "vdd", "vss"]


def subckts(path):
    return netlist.read_subckts(path.read_text())


def instances(sub, cell):
    """Port nets of every instance of cell in sub, by instance name."""
    found = {}
    for line in sub.lines:
        words = [w for w in line.split() if "=" not in w]
        if words[0][0].lower() == "x" and words[-1] == cell:
            found[words[0]] = words[1:-1]
    return found


def mux_inputs(sub):
    """(a, b, out) of each latch_mux_hs, clocked on ck8 and ck8b."""
    muxes = {}
    for name, nets in instances(sub, "latch_mux_hs").items():
        a, b, ck, ckb, out, vdd, vss = nets
        assert (ck, ckb, vdd, vss) == ("ck8", "ck8b", "vdd", "vss"), name
        muxes[out] = (a, b)
    return muxes


def pairs(sub):
    """Output net of each latch_pair by its input net."""
    found = {}
    for name, nets in instances(sub, "latch_pair").items():
        d, ck, ckb, q, vdd, vss = nets
        assert (ck, ckb, vdd, vss) == ("ck8", "ck8b", "vdd", "vss"), name
        found[d] = q
    return found


# 8 GHZ STAGE

def test_back_ports_follow_the_interface():
    back = subckts(SERIALIZER)["serializer_back"]
    assert back.ports == "even odd ck8 ck8b dpre dmain dpost vdd vss".split()


def test_each_tap_sends_the_one_before_it_a_ui_later():
    back = subckts(SERIALIZER)["serializer_back"]
    late = pairs(back)
    assert set(late) == {"even", "odd"}
    muxes = mux_inputs(back)
    assert muxes == {
        "dpre": ("even", "odd"),
        "dmain": (late["odd"], "even"),
        "dpost": (late["even"], late["odd"]),
    }


def test_bit_order_of_the_three_muxes():
    # a mux shows a while ck8 is high and b while it is low, each taken at the same rising edge
    back = subckts(SERIALIZER)["serializer_back"]
    late = pairs(back)
    muxes = mux_inputs(back)
    even = [f"e{n}" for n in range(6)]
    odd = [f"o{n}" for n in range(6)]

    def stream(a, b, n):
        value = {"even": even[n], "odd": odd[n],
                 late["even"]: even[n - 1], late["odd"]: odd[n - 1]}
        return [value[a], value[b]]

    taps = {out: sum((stream(*inputs, n) for n in range(1, 6)), []) for out, inputs in muxes.items()}
    assert taps["dpre"][:4] == ["e1", "o1", "e2", "o2"]
    assert taps["dmain"][1:] == taps["dpre"][:-1]
    assert taps["dpost"][1:] == taps["dmain"][:-1]


def test_whole_serializer_is_front_and_back():
    levels = subckts(SERIALIZER)
    whole = levels["serializer"]
    assert whole.ports == ("d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost "
                           "vdd vss").split()
    (front,) = instances(whole, "serializer_front").values()
    (back,) = instances(whole, "serializer_back").values()
    assert front[-4:] == ["even", "odd", "vdd", "vss"]
    assert back == "even odd ck8 ck8b dpre dmain dpost vdd vss".split()


@pytest.mark.parametrize("name", ["serializer_back", "serializer"])
def test_every_local_net_carries_a_wire_load(name):
    sub = subckts(SERIALIZER)[name]
    local = set()
    for line in sub.lines:
        words = [w for w in line.split() if "=" not in w]
        if words[0][0].lower() == "x":
            local |= set(words[1:-1]) - set(sub.ports)
    loads = {line.split()[1] for line in sub.lines
             if line.split()[0][0].lower() == "c" and line.split()[-1] == netlist.WIRE_LOAD}
    assert local and local <= loads


# SLICE TOP

def test_slice_pins_follow_the_interface():
    top = subckts(SLICE)["txslice"]
    assert top.ports == ("clk8p clk8n clk4p clk4n clk2p clk2n iref d0 d1 d2 d3 d4 d5 d6 d7 "
                         + " ".join(CODE_PINS)
                         + " dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 en swap strobe clk2out"
                           " decision txp txn vdd vss").split()


def test_slice_gives_the_three_taps_to_the_driver_in_its_port_order():
    top = subckts(SLICE)["txslice"]
    (serial,) = instances(top, "serializer").values()
    (driver,) = instances(top, "driver").values()
    assert serial[14:17] == ["dpre", "dmain", "dpost"]
    assert driver == DRIVER_PORTS


def test_new_slice_pins_carry_wire_loads():
    top = subckts(SLICE)["txslice"]
    loads = {line.split()[1] for line in top.lines
             if line.split()[0][0].lower() == "c" and line.split()[-1] == netlist.WIRE_LOAD}
    assert {"pre0", "pre1", "pre2", "post4", "dpre", "dmain", "dpost"} <= loads
    assert set(top.ports) - {"vdd", "vss"} <= loads
