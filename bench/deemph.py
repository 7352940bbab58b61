#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import codes, interface, lane, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge import driver_figures as figures  # noqa: E402
from durbridge.driver_decks import EDGE, SOURCE_OHMS, UI, WIRE  # noqa: E402
from durbridge.lane import Plan, clock_sources  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402

# data held high: tag -> (dpre, dmain, dpost); dpre holds the next bit and dpost the previous one
STATES = {"t": (1, 1, 0), "s": (1, 1, 1), "b": (0, 1, 1)}
POST_CODES = range(20)
PRE_CODES = range(8)
# The nominal bridge is symmetric, so the low level is the mirror of the high one. These code
# sets are solved both ways to show it, and the rest take the mirror to save half the solves.
BOTH_WAYS = ("p0", "p19", "q7")
MIRROR_TOLERANCE = 1e-3

# 0011 through the serializer: the bench clocks cross mid-rail 106 ps in, and the word
# reaches the d pins 75 ps after the first clk2p edge, inside the first stage's window.
# The post tap's run is that of finding R1; the pre tap's run reads the bit before each
# crossing against the bit after it.
R1_POST = 8
R1_PRE = 4
# The bit before a crossing is read half a UI before it: the pads' edges take about 0.7 UI
# at ss_hot, so 0.25 UI before the crossing already lies on the next edge.
R1_PRE_PHASES = (0.75, 1.5)
CLOCK_ZERO = 106e-12
LAUNCH = 75e-12
WORD = [0, 0, 1, 1, 0, 0, 1, 1]
R1_STOP = 2.1e-9
R1_WINDOW = 0.9e-9


def tap_levels(pre=0, post=0):
    """The logic's levels after the FFE write of both taps at the tail code that holds the peak."""
    levels = codes.levels(pre=pre, post=post, tail=codes.peak_tail(pre, post))
    if codes.units(levels, "pre") != pre or codes.units(levels, "post") != post:
        raise codes.CodeError(f"the logic put out {codes.units(levels, 'pre')} pre and "
                              f"{codes.units(levels, 'post')} post units for {pre} and {post}")
    return levels


def data_alters(vdd, low):
    """Control lines that hold the data of every copy in STATES high, or low."""
    lines = []
    for tag, bits in STATES.items():
        for pin, bit in zip(decks.DATA_PINS, bits):
            if low:
                bit = 1 - bit
            lines.append(f"alter v{pin}_{tag} dc = {vdd if bit else 0:g}")
    return lines


def static_levels(corner, text):
    """Pad levels with the data held at every post code (pre code 0) and every pre code (post
    code 0). The bridge is a current switch into a linear load, so these operating points are
    the settled bit levels."""
    table = {f"p{code}": tap_levels(post=code) for code in POST_CODES}
    table.update({f"q{code}": tap_levels(pre=code) for code in PRE_CODES if code})
    table["q0"] = table["p0"]
    body = decks.code_sources(table["p0"], corner.vdd)
    for tag, (pre, main, post) in STATES.items():
        body += decks.static_data(main, post, corner.vdd, tag, pre=pre) + decks.driver_copy(tag, load="dc")
    states = {f"high_{key}": data_alters(corner.vdd, low=False) + decks.code_alters(levels, corner.vdd)
              for key, levels in table.items() if key != "q0"}
    for key in BOTH_WAYS:
        states[f"low_{key}"] = data_alters(corner.vdd, low=True) + decks.code_alters(table[key], corner.vdd)
    pads = [f"v({pin}_{tag})" for tag in STATES for pin in ("txp", "txn")]
    text += decks.channel_dc(corner.folder)
    solved, cpu = decks.corner_states(corner, "deemph_levels", "driver levels at every tap code, data held",
                                      text, body, states, pads)

    levels = {}
    for key in table:
        v = solved[f"high_{'p0' if key == 'q0' else key}"]
        high = {tag: v[f"v(txp_{tag})"] - v[f"v(txn_{tag})"] for tag in STATES}
        low = {tag: -value for tag, value in high.items()}
        if key in BOTH_WAYS:
            v = solved[f"low_{key}"]
            low = {tag: v[f"v(txp_{tag})"] - v[f"v(txn_{tag})"] for tag in STATES}
            for tag in STATES:
                if abs(high[tag] + low[tag]) > MIRROR_TOLERANCE * abs(high[tag]):
                    raise MeasureError(f"{key}: the levels held each way differ by "
                                       f"{(high[tag] + low[tag]) * 1e3:.3f} mV, not a mirror")
        levels[key] = {tag: high[tag] - low[tag] for tag in STATES}

    transition = [levels[f"p{code}"]["t"] for code in POST_CODES]
    steady = [levels[f"p{code}"]["s"] for code in POST_CODES]
    db = figures.deemphasis_db(transition, steady)
    summary = figures.deemphasis_summary(db)
    before = [levels[f"q{code}"]["b"] for code in PRE_CODES]
    steady_pre = [levels[f"q{code}"]["s"] for code in PRE_CODES]
    pre_db = figures.preshoot_db(before, steady_pre)
    pre_summary = figures.deemphasis_summary(pre_db)
    result = {"de_max_db": summary["max_db"], "de_step_max_db": summary["step_max_db"],
              "de_step_min_db": summary["step_min_db"],
              "preshoot_max_db": pre_summary["max_db"], "preshoot_step_max_db": pre_summary["step_max_db"],
              "preshoot_step_min_db": pre_summary["step_min_db"]}
    for code in POST_CODES:
        result[f"de_p{code}_db"] = float(db[code])
    for code in PRE_CODES:
        result[f"preshoot_q{code}_db"] = float(pre_db[code])
    result["transition_p0_mvppd"] = transition[0] * 1e3
    result["transition_p19_mvppd"] = transition[-1] * 1e3
    result["steady_p19_mvppd"] = steady[-1] * 1e3
    result["before_q7_mvppd"] = before[-1] * 1e3
    result["steady_q7_mvppd"] = steady_pre[-1] * 1e3
    return result, cpu


def word_sources(vdd):
    """d0 to d7 through 50 ohm: zeros, then the 0011 word in every clk2 cycle."""
    change = CLOCK_ZERO + LAUNCH
    lines = []
    for pin, bit in enumerate(WORD):
        level = vdd if bit else 0
        lines.append(f"vd{pin} d{pin}_source 0 pwl(0 0 {change - EDGE / 2:.5e} 0 {change + EDGE / 2:.5e} {level:g})")
        lines.append(f"rd{pin} d{pin}_source d{pin} {SOURCE_OHMS}")
        lines.append(f"cwd{pin} d{pin} 0 {WIRE}")
    return lines


def serializer_run(corner, text, pre, post, phases=(0.75, 1.75)):
    """0011 from the d pins through the clock path, serializer and 8 GHz muxes, at one tap's
    code. Returns the first and second bit after each crossing, peak to peak, and the CPU
    seconds."""
    levels = tap_levels(pre=pre, post=post)
    clocks = " ".join(f"{name}{side}" for name in ("clk8", "clk4", "clk2") for side in "pn")
    dcc = " ".join(f"dcc{i}" for i in range(8))
    data = " ".join(f"d{i}" for i in range(8))
    body = [
        *codes.sources(levels, high=f"{corner.vdd:g}"),
        *clock_sources(Plan(post_code=post, dcc_code=codes.value(levels, "dcc"), injected=0.0), corner.vdd),
        *word_sources(corner.vdd),
        f"xclock {clocks} {dcc} ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd 0 clockpath",
        f"xserial {data} ck2 ck2b ck4 ck4b ck8 ck8b dpre dmain dpost vdd 0 serializer",
        *decks.driver_copy(),
        f"cclk2out clk2out 0 {interface.read()['clk2out_load']:.4e}",
        *[f"cw{net} {net} 0 {WIRE}" for net in ("ck8", "ck8b", "ck4", "ck4b", "ck2", "ck2b", "clk2out",
                                               *clocks.split())],
    ]
    name = f"serializer_0011_q{pre}_p{post}"
    saved = ["v(txp)", "v(txn)", "v(dpre)", "v(dmain)", "v(dpost)"]
    control = [f"save {' '.join(saved)}", f"tran 1p {R1_STOP:.4e} 0 3p",
               f"wrdata {name}.dat {' '.join(saved)}"]
    cpu = decks.run_transient(corner, name, f"0011 at Q = {pre}, P = {post} through the serializer and the driver",
                              text, body, control, header=corner.signoff_header,
                              op_options=lane.LATCH_OP_OPTIONS)
    data = spice.read_table(corner.folder / f"{name}.dat", saved)
    t, diff = data["time"], data["v(txp)"] - data["v(txn)"]
    first, second = figures.transition_and_steady(t, diff, UI, t[-1] - R1_WINDOW, t[-1], phases)
    return first, second, cpu


def serializer_runs(corner, text):
    """The post tap's 0011 (finding R1): the bit after each crossing is the larger. The pre
    tap's 0011: the bit before each crossing is the larger."""
    transition, steady, cpu = serializer_run(corner, text, 0, R1_POST)
    after, before, more = serializer_run(corner, text, R1_PRE, 0, R1_PRE_PHASES)
    return {
        "r1_transition_mvppd": transition * 1e3,
        "r1_steady_mvppd": steady * 1e3,
        "r1_ratio": transition / steady,
        "r1_expected_ratio": (32 + R1_POST) / (32 - R1_POST),
        "r1_db": float(figures.deemphasis_db([transition], [steady])[0]),
        "r1_transition_larger": int(transition > steady),
        "r1_pre_before_mvppd": before * 1e3,
        "r1_pre_after_mvppd": after * 1e3,
        "r1_pre_ratio": before / after,
        "r1_pre_expected_ratio": (32 + R1_PRE) / (32 - R1_PRE),
        "r1_pre_db": float(figures.preshoot_db([before], [after])[0]),
        "r1_pre_before_larger": int(before > after),
    }, cpu + more


def main():
    corner = decks.corner_from_env("deemph")
    try:
        result, cpu = static_levels(corner, decks.product_netlist(corner.cells))
        serial, more = serializer_runs(
            corner, decks.product_netlist(corner.cells, levels=(decks.CLOCKPATH, decks.SERIALIZER, decks.DRIVER)))
        result.update(serial)
        result["cpu_s"] = cpu + more
    except (spice.SimulationError, MeasureError, codes.CodeError, interface.BudgetError) as error:
        decks.fail("deemph", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
