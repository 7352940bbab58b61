#!/usr/bin/env python3
import os
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from durbridge import codes, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge import driver_figures as figures  # noqa: E402
from durbridge.driver_decks import SEEDS, SIGMA, UI  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402
from durbridge.prbs import prbs7  # noqa: E402

START = 0.2e-9
LEAD_BITS = 8
# runs of four and lone bits of each sign: a lone bit has every pre and post unit against it,
# the bridge's largest excursion (58 units at the full codes)
HEADROOM_BITS = [0] * 2 + [1] * 4 + [0] * 3 + [1] + [0] + [1] * 4 + [0, 1, 0, 0]
DEVICES = ["ntop", "nbot", "npup", "npun", "ndnp", "ndnn"]
# one unit of each tap, whose sources and switches are read
BANKS = {"main": "xmain0", "pre": "xpre2_0", "post": "xpost3_0"}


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


# MISMATCH
# Every device of the driver takes its own delvtrand draw, at each fixed seed, and the seed's
# PRBS run is taken as the nominal one is. The seeded runs stand at the corner's own wire
# loads, where the seeded rows are; with doubled loads the bench runs the nominal swing only.

def seeded_runs(corner):
    """Peak swing of every seed's copy of the driver, by seed, and the CPU seconds."""
    cells_text = corner.cells.read_text()
    driver_text = decks.DRIVER.read_text()

    def one(seed):
        # each seed runs in a folder of its own, since ngspice reads the folder's start-up file
        folder = (corner.folder / f"seed{seed}").resolve()
        folder.mkdir(exist_ok=True)
        text, offsets = decks.mismatch_netlist(cells_text, driver_text, SIGMA, seed)
        found, cpu = prbs_run(replace(corner, folder=folder, header=corner.header.resolve()), text)
        return seed, found["swing_mvppd"], list(offsets.values()), cpu

    done = spice.side_by_side(one, list(SEEDS))
    swings = {seed: value for seed, value, _, _ in done}
    draws = [value for _, _, offsets, _ in done for value in offsets]
    return swings, draws, sum(cpu for *_, cpu in done)


def seed_figures(swings, draws):
    seed, lowest = figures.lowest_seed(swings, SEEDS)
    values = np.array([swings[s] for s in SEEDS])
    return {
        "swing_seeds_min_mvppd": lowest,
        "lowest_seed": seed,
        "swing_seeds_max_mvppd": float(values.max()),
        "swing_seeds_sigma_pct": float(values.std() / values.mean() * 100),
        "mismatch_seeds": len(swings),
        "mismatch_sigma_mv": SIGMA * 1e3,
        "offset_std_mv": float(np.std(draws)) * 1e3,
        "offsets_per_seed": len(draws) / len(swings),
    }


def own_wire_loads():
    """Whether the run is at the corner's own wire loads (wfac 1), as signoff tells it."""
    told = os.environ.get("SIGNOFF_WFAC")
    if told is None:
        raise SystemExit("swing: SIGNOFF_WFAC is not set")
    return float(told) == 1.0


def headroom_run(corner, text, cm_code):
    """Source and switch Vds less Vdsat with every unit enabled (Q = 7, P = 19 at their tail
    code) at the largest pad excursion of each transition bit."""
    driver = decks.DRIVER.read_text()
    banks = {bank: "xdriver." + decks.instance_path(driver, unit) for bank, unit in BANKS.items()}
    stop = START + len(HEADROOM_BITS) * UI
    pre, post = codes.PRE_UNITS, codes.POST_UNITS
    levels = codes.levels(pre=pre, post=post, tail=codes.peak_tail(pre, post), cm=cm_code)
    if ((codes.units(levels, "pre"), codes.units(levels, "post"), codes.value(levels, "cm"))
            != (pre, post, cm_code)):
        raise codes.CodeError(f"the logic put out {levels} for pre {pre}, post {post}, cm {cm_code}")
    core = "xdriver." + decks.instance_path(driver, "xterm").rsplit(".", 1)[0]
    pads = [f"v({core}.corep)", f"v({core}.coren)"]
    nodes = [f"v({path}.top)" for path in banks.values()] + [f"v({path}.bottom)" for path in banks.values()]
    saturation = [f"@n.{path}.{device}[vdssat]" for path in banks.values() for device in DEVICES]
    currents = [f"@n.{path}.{device}[ids]" for path in banks.values() for device in DEVICES[2:]]
    saved = ["v(txp)", "v(txn)", *pads, *nodes, *saturation, *currents]
    body = [*decks.code_sources(levels, corner.vdd),
            *decks.pattern_data(HEADROOM_BITS, START, corner.vdd), *decks.driver_copy()]
    name = f"headroom_cm{cm_code}"
    control = [f"save {' '.join(saved)}", f"tran 1p {stop:.4e} 0 2p", f"wrdata {name}.dat {' '.join(saved)}"]
    cpu = decks.run_transient(corner, name, f"driver headroom at Q = {pre}, P = {post}, CM code {cm_code}", text,
                              body, control)
    data = spice.read_table(corner.folder / f"{name}.dat", saved)
    t = data["time"]
    diff = data["v(txp)"] - data["v(txn)"]
    worst = {}
    for time, _ in figures.transition_peaks(t, diff, UI, START + UI, t[-1]):
        at = lambda name: float(figures.sample(t, data[name.lower()], [time])[0])  # noqa: E731
        for bank, path in banks.items():
            top, bottom = at(f"v({path}.top)"), at(f"v({path}.bottom)")
            vdsat = lambda device: abs(at(f"@n.{path}.{device}[vdssat]"))  # noqa: E731
            current = lambda device: at(f"@n.{path}.{device}[ids]")  # noqa: E731
            # A pre or post unit may push either way at a transition, by the bit after or before
            # it, and may still be switching at the pads' peak, so each unit's conducting top and
            # bottom switches are found by their currents.
            high = figures.conducting({side: current(device) for side, device in (("p", "npup"), ("n", "npun"))})
            low = figures.conducting({side: current(device) for side, device in (("p", "ndnp"), ("n", "ndnn"))})
            top_switch, bottom_switch = f"npu{high}", f"ndn{low}"
            margins = {
                f"{bank}_top_source": corner.vdd - top - vdsat("ntop"),
                f"{bank}_bottom_source": bottom - vdsat("nbot"),
                f"{bank}_top_switch": top - at(f"v({core}.core{high})") - vdsat(top_switch),
                f"{bank}_bottom_switch": at(f"v({core}.core{low})") - bottom - vdsat(bottom_switch),
            }
            for key, value in margins.items():
                worst[key] = min(worst.get(key, value), value)
    return {f"headroom_cm{cm_code}_{key}_mv": value * 1e3 for key, value in worst.items()}, cpu


def main():
    corner = decks.corner_from_env("swing")
    seeded = own_wire_loads()
    try:
        text = decks.product_netlist(corner.cells)
        result, cpu = prbs_run(corner, text)
        for cm_code in (0, 3):
            margins, more = headroom_run(corner, text, cm_code)
            result.update(margins)
            cpu += more
        if seeded:
            shift, more = decks.threshold_shift(corner)
            result["delvtrand_vth_shift_mv"] = shift * 1e3
            cpu += more
            # the seeded runs cost about 20 CPU minutes, so a delvtrand that does not move the
            # threshold as written fails the bench before them
            error = decks.offset_error(result)
            if error:
                decks.fail("swing", error)
            swings, draws, more = seeded_runs(corner)
            result.update(seed_figures(swings, draws))
            cpu += more
        result["cpu_s"] = cpu
    except (spice.SimulationError, MeasureError, codes.CodeError, ValueError) as error:
        decks.fail("swing", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
