#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import codes, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge import driver_figures as figures  # noqa: E402
from durbridge.driver_decks import UI  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402
from durbridge.prbs import prbs7  # noqa: E402

START = 0.2e-9
LEAD_BITS = 8
HEADROOM_BITS = [0] * 2 + [1] * 4 + [0] * 3
DEVICES = ["ntop", "nbot", "npup", "npun", "ndnp", "ndnn"]


def prbs_run(corner, text):
    bits = [0] * LEAD_BITS + [int(b) for b in prbs7(127)] + [0] * 2
    stop = START + len(bits) * UI + 100e-12
    body = [*decks.code_sources(codes.levels(), corner.vdd),
            *decks.pattern_data(bits, START, corner.vdd), *decks.driver_copy()]
    # A 3 ps step moved the peak swing by 0.4 % from a 2 ps one at tt and cost 30 % less.
    control = ["save v(txp) v(txn)", f"tran 1p {stop:.4e} 0 3p", "wrdata swing_prbs.dat v(txp) v(txn)"]
    cpu = decks.run_transient(corner, "swing_prbs", "driver swing with PRBS7 at the reset codes", text, body,
                              control)
    data = spice.read_table(corner.folder / "swing_prbs.dat", ["v(txp)", "v(txn)"])
    t, diff = data["time"], data["v(txp)"] - data["v(txn)"]
    cm = (data["v(txp)"] + data["v(txn)"]) / 2
    first = START + LEAD_BITS * UI
    return {
        "swing_mvppd": figures.peak_to_peak(t, diff, first, t[-1]) * 1e3,
        "swing_settled_mvppd": figures.settled_swing(t, diff, UI, START, t[-1]) * 1e3,
        "cm_pp_mv": figures.peak_to_peak(t, cm, first, t[-1]) * 1e3,
    }, cpu


def headroom_run(corner, text, cm_code):
    """Source and switch Vds less Vdsat at P = 15 at the largest pad excursion of each transition bit."""
    driver = decks.DRIVER.read_text()
    banks = {"main": "xdriver." + decks.instance_path(driver, "xmain0"),
             "post": "xdriver." + decks.instance_path(driver, "xpost3_0")}
    stop = START + len(HEADROOM_BITS) * UI
    levels = codes.levels(post=15, cm=cm_code)
    if codes.value(levels, "post") != 15 or codes.value(levels, "cm") != cm_code:
        raise codes.CodeError(f"the logic put out {levels} for post 15, cm {cm_code}")
    nodes = [f"v({path}.top)" for path in banks.values()] + [f"v({path}.bottom)" for path in banks.values()]
    saturation = [f"@n.{path}.{device}[vdssat]" for path in banks.values() for device in DEVICES]
    saved = ["v(txp)", "v(txn)", *nodes, *saturation]
    body = [*decks.code_sources(levels, corner.vdd),
            *decks.pattern_data(HEADROOM_BITS, START, corner.vdd), *decks.driver_copy()]
    name = f"headroom_cm{cm_code}"
    control = [f"save {' '.join(saved)}", f"tran 1p {stop:.4e} 0 2p", f"wrdata {name}.dat {' '.join(saved)}"]
    cpu = decks.run_transient(corner, name, f"driver headroom at P = 15, CM code {cm_code}", text, body, control)
    data = spice.read_table(corner.folder / f"{name}.dat", saved)
    t = data["time"]
    diff = data["v(txp)"] - data["v(txn)"]
    worst = {}
    for time, sign in figures.transition_peaks(t, diff, UI, START + UI, t[-1]):
        at = lambda name: float(figures.sample(t, data[name.lower()], [time])[0])  # noqa: E731
        high, low = ("txp", "txn") if sign > 0 else ("txn", "txp")
        top_switch, bottom_switch = ("npup", "ndnn") if sign > 0 else ("npun", "ndnp")
        for bank, path in banks.items():
            top, bottom = at(f"v({path}.top)"), at(f"v({path}.bottom)")
            vdsat = lambda device: abs(at(f"@n.{path}.{device}[vdssat]"))  # noqa: E731
            margins = {
                f"{bank}_top_source": corner.vdd - top - vdsat("ntop"),
                f"{bank}_bottom_source": bottom - vdsat("nbot"),
                f"{bank}_top_switch": top - at(f"v({high})") - vdsat(top_switch),
                f"{bank}_bottom_switch": at(f"v({low})") - bottom - vdsat(bottom_switch),
            }
            for key, value in margins.items():
                worst[key] = min(worst.get(key, value), value)
    return {f"headroom_cm{cm_code}_{key}_mv": value * 1e3 for key, value in worst.items()}, cpu


def main():
    corner = decks.corner_from_env("swing")
    try:
        text = decks.product_netlist(corner.cells)
        result, cpu = prbs_run(corner, text)
        for cm_code in (0, 3):
            margins, more = headroom_run(corner, text, cm_code)
            result.update(margins)
            cpu += more
        result["cpu_s"] = cpu
    except (spice.SimulationError, MeasureError, codes.CodeError, ValueError) as error:
        decks.fail("swing", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
