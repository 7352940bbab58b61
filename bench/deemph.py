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

# data held high: tag -> (dmain, dpost); dpost holds the previous bit
STATES = {"t": (1, 0), "s": (1, 1)}
POST_CODES = range(16)
# The nominal bridge is symmetric, so the low level is the mirror of the high one. These codes
# are solved both ways to show it, and the rest take the mirror to save half the solves.
BOTH_WAYS = (0, 15)
MIRROR_TOLERANCE = 1e-3

# 0011 through the serializer: the bench clocks cross mid-rail 106 ps in, and the word
# reaches the d pins 75 ps after the first clk2p edge, inside the first stage's window
R1_POST = 8
CLOCK_ZERO = 106e-12
LAUNCH = 75e-12
WORD = [0, 0, 1, 1, 0, 0, 1, 1]
R1_STOP = 2.1e-9
R1_WINDOW = 0.9e-9


def data_alters(vdd, low):
    """Control lines that hold the data of every copy in STATES high, or low."""
    lines = []
    for tag, (main, post) in STATES.items():
        if low:
            main, post = 1 - main, 1 - post
        lines += [f"alter vdmain_{tag} dc = {vdd if main else 0:g}", f"alter vdpost_{tag} dc = {vdd if post else 0:g}"]
    return lines


def static_levels(corner, text):
    """Pad levels with the data held at every post code. The bridge is a current switch into a
    linear load, so these operating points are the settled bit levels."""
    table = {}
    for code in POST_CODES:
        table[code] = codes.levels(post=code)
        if codes.value(table[code], "post") != code:
            raise codes.CodeError(f"the logic put out post {codes.value(table[code], 'post')} for {code}")
    body = decks.code_sources(table[0], corner.vdd)
    for tag, (main, post) in STATES.items():
        body += decks.static_data(main, post, corner.vdd, tag) + decks.driver_copy(tag, load="dc")
    states = {f"high_p{code}": data_alters(corner.vdd, low=False) + decks.code_alters(table[code], corner.vdd)
              for code in POST_CODES}
    for code in BOTH_WAYS:
        states[f"low_p{code}"] = data_alters(corner.vdd, low=True) + decks.code_alters(table[code], corner.vdd)
    pads = [f"v({pin}_{tag})" for tag in STATES for pin in ("txp", "txn")]
    text += decks.channel_dc(corner.folder)
    solved, cpu = decks.corner_states(corner, "deemph_levels", "driver levels at every post code, data held",
                                      text, body, states, pads)

    levels = {}
    for code in POST_CODES:
        v = solved[f"high_p{code}"]
        high = {tag: v[f"v(txp_{tag})"] - v[f"v(txn_{tag})"] for tag in STATES}
        low = {tag: -value for tag, value in high.items()}
        if code in BOTH_WAYS:
            v = solved[f"low_p{code}"]
            low = {tag: v[f"v(txp_{tag})"] - v[f"v(txn_{tag})"] for tag in STATES}
            for tag in STATES:
                if abs(high[tag] + low[tag]) > MIRROR_TOLERANCE * abs(high[tag]):
                    raise MeasureError(f"post {code}: the levels held each way differ by "
                                       f"{(high[tag] + low[tag]) * 1e3:.3f} mV, not a mirror")
        levels[code] = {tag: high[tag] - low[tag] for tag in STATES}
    transition = [levels[code]["t"] for code in POST_CODES]
    steady = [levels[code]["s"] for code in POST_CODES]
    db = figures.deemphasis_db(transition, steady)
    summary = figures.deemphasis_summary(db)
    result = {"de_max_db": summary["max_db"], "de_step_max_db": summary["step_max_db"],
              "de_step_min_db": summary["step_min_db"]}
    for code in POST_CODES:
        result[f"de_p{code}_db"] = float(db[code])
    result["transition_p0_mvppd"] = transition[0] * 1e3
    result["transition_p15_mvppd"] = transition[-1] * 1e3
    result["steady_p15_mvppd"] = steady[-1] * 1e3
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


def serializer_run(corner, text):
    """0011 at P = 8 from the d pins through the clock path, serializer and 8 GHz muxes."""
    levels = codes.levels(post=R1_POST)
    if codes.value(levels, "post") != R1_POST:
        raise codes.CodeError(f"the logic put out {levels} for post {R1_POST}")
    clocks = " ".join(f"{name}{side}" for name in ("clk8", "clk4", "clk2") for side in "pn")
    dcc = " ".join(f"dcc{i}" for i in range(8))
    data = " ".join(f"d{i}" for i in range(8))
    body = [
        *codes.sources(levels, high=f"{corner.vdd:g}"),
        *clock_sources(Plan(post_code=R1_POST, dcc_code=codes.value(levels, "dcc"), injected=0.0), corner.vdd),
        *word_sources(corner.vdd),
        f"xclock {clocks} {dcc} ck8 ck8b ck4 ck4b ck2 ck2b clk2out vdd 0 clockpath",
        f"xserial {data} ck2 ck2b ck4 ck4b ck8 ck8b dmain dpost vdd 0 serializer",
        *decks.driver_copy(),
        f"cclk2out clk2out 0 {interface.read()['clk2out_load']:.4e}",
        *[f"cw{net} {net} 0 {WIRE}" for net in ("ck8", "ck8b", "ck4", "ck4b", "ck2", "ck2b", "clk2out",
                                               *clocks.split())],
    ]
    saved = ["v(txp)", "v(txn)", "v(dmain)", "v(dpost)"]
    control = [f"save {' '.join(saved)}", f"tran 1p {R1_STOP:.4e} 0 3p",
               f"wrdata serializer_0011.dat {' '.join(saved)}"]
    cpu = decks.run_transient(corner, "serializer_0011", "0011 at P = 8 through the serializer and the driver",
                              text, body, control, header=corner.signoff_header,
                              op_options=lane.LATCH_OP_OPTIONS)
    data = spice.read_table(corner.folder / "serializer_0011.dat", saved)
    t, diff = data["time"], data["v(txp)"] - data["v(txn)"]
    transition, steady = figures.transition_and_steady(t, diff, UI, t[-1] - R1_WINDOW, t[-1])
    return {
        "r1_transition_mvppd": transition * 1e3,
        "r1_steady_mvppd": steady * 1e3,
        "r1_ratio": transition / steady,
        "r1_expected_ratio": (32 + R1_POST) / (32 - R1_POST),
        "r1_db": float(figures.deemphasis_db([transition], [steady])[0]),
        "r1_transition_larger": int(transition > steady),
    }, cpu


def main():
    corner = decks.corner_from_env("deemph")
    try:
        result, cpu = static_levels(corner, decks.product_netlist(corner.cells))
        serial, more = serializer_run(
            corner, decks.product_netlist(corner.cells, levels=(decks.CLOCKPATH, decks.SERIALIZER, decks.DRIVER)))
        result.update(serial)
        result["cpu_s"] = cpu + more
    except (spice.SimulationError, MeasureError, codes.CodeError, interface.BudgetError) as error:
        decks.fail("deemph", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
