#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from durbridge import codes, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge import driver_figures as figures  # noqa: E402
from durbridge.driver_decks import SEEDS, SIGMA, UI, offset_error  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402
from durbridge.prbs import prbs7  # noqa: E402

CM_CODES = range(4)
# (pre units, post units, tail code): the reset codes and the block benches' codes
TAPS = {"reset": (0, 0, 4), "block": (codes.BLOCK_PRE_CODE, codes.BLOCK_POST_CODE, codes.BLOCK_TAIL_CODE)}
DATA = {"lo": 0, "hi": 1}
RATIO_ERROR = 0.01
START = 0.2e-9
LEAD_BITS = 8
PAIRS = {"p": ("nsensep", "nrefp", "ntailp"), "n": ("nsensen", "nrefn", "ntailn")}
ARRAY = 10
PRBS_STEP = 4e-12


def code_table():
    """Logic levels for each tap code set at the reset CM code, and for each CM code at the reset
    taps."""
    table, cm_table = {}, {}
    for tap, (pre, post, tail) in TAPS.items():
        table[tap] = codes.levels(pre=pre, post=post, tail=tail)
        found = (codes.units(table[tap], "pre"), codes.units(table[tap], "post"), codes.value(table[tap], "tail"))
        if found != (pre, post, tail):
            raise codes.CodeError(f"the logic put out {found} for pre, post and tail {(pre, post, tail)}")
    for code in CM_CODES:
        cm_table[code] = codes.levels(cm=code)
        if (cm_table[code]["cm0"], cm_table[code]["cm1"]) != (code & 1, code >> 1):
            raise codes.CodeError(f"the logic put out cm0 {cm_table[code]['cm0']}, cm1 {cm_table[code]['cm1']} "
                                  f"for CM code {code}")
    return table, cm_table


# STATIC COMMON MODE

def static_body(corner, table, cm_table, tap):
    """Both copies at the logic's levels of the tap codes and of CM code 0."""
    moved = [pin for pin in decks.CODE_PINS if not pin.startswith(("pre", "post", "tail", "cm"))]
    for levels in [*table.values(), *cm_table.values()]:
        if any(levels[pin] != table["reset"][pin] for pin in moved):
            raise codes.CodeError("an FFE or CM code write moved another code pin")
    levels = {**table[tap], "cm0": cm_table[0]["cm0"], "cm1": cm_table[0]["cm1"]}
    body = decks.code_sources(levels, corner.vdd)
    for tag, level in DATA.items():
        body += decks.static_data(level, level, corner.vdd, tag) + decks.driver_copy(tag, load="dc")
    return body


def static_start(corner, text, table, cm_table):
    """Nodesets for each tap code set at the corner's solution of the copy with no offsets."""
    start, cpu = {}, 0.0
    for tap in TAPS:
        start[tap], more = decks.warm_start(corner.folder, f"static_start_{tap}", "driver common mode, start",
                                            corner.header, text, static_body(corner, table, cm_table, tap),
                                            corner.temp)
        cpu += more
    return start, cpu


def static_deck(corner, text, table, cm_table, name, start=None):
    """CM error of both copies at each tap code set and CM code. Given nodesets, one sweep at the
    corner for each tap code set goes through the CM codes from them, and a seed whose sweep
    fails goes back to warm sweeps."""
    columns = [f"v({pin}_{tag})" for tag in DATA for pin in ("txp", "txn")] + ["v(cm0)", "v(cm1)"]
    title = "driver common mode, data held each way, every CM code"
    vdd = f"{corner.vdd:g}"
    cpu, rows = 0.0, {}
    if start:
        try:
            for tap in TAPS:
                control = [f"dc vcode_cm0 0 {vdd} {vdd} vcode_cm1 0 {vdd} {vdd}",
                           f"wrdata {name}_{tap}.dat {' '.join(columns)}"]
                body = static_body(corner, table, cm_table, tap) + start[tap]
                _, more = decks.run(corner.folder, f"{name}_{tap}",
                                    decks.deck(title, corner.header, text, body, control, optran=decks.NEWTON_ONLY))
                cpu += more
                rows[tap] = [decks.read_rows(corner.folder / f"{name}_{tap}.dat", columns, count=4)]
        except spice.SimulationError as error:
            if decks.OP_FAILED not in getattr(error, "log", ""):
                raise
            cpu += error.cpu
            (corner.folder / f"{name}_{tap}.log").rename(corner.folder / f"{name}_{tap}_from_start.log")
            start, rows = None, {}
    if not start:
        control = []
        for tap in TAPS:
            control += decks.code_alters(table[tap], corner.vdd)
            for high in (0, 1):
                control += [f"alter vcode_cm1 dc = {corner.vdd if high else 0:g}",
                            f"dc vcode_cm0 0 {vdd} {vdd} {decks.warm_sweep(corner.temp)}",
                            f"wrdata {name}_{tap}_cm{2 * high}.dat {' '.join(columns)}"]
        make = lambda options: decks.deck(title, corner.header, text,  # noqa: E731
                                          static_body(corner, table, cm_table, "reset"), control,
                                          options=options)
        _, more = decks.run_either(corner.folder, name, make, decks.OP_OPTIONS)
        cpu += more
        rows = {tap: [decks.read_rows(corner.folder / f"{name}_{tap}_cm{base}.dat", columns, count=2)
                      for base in (0, 2)] for tap in TAPS}
    return static_records(rows, corner.vdd, name), cpu


def static_records(rows, vdd, name):
    """One record a copy, tap code set and CM code, each row placed by its CM pin levels."""
    records, seen = [], set()
    for tap, tables in rows.items():
        for data in tables:
            for row in range(len(data["v(cm0)"])):
                pins = [data[f"v(cm{bit})"][row] / vdd for bit in (0, 1)]
                if any(min(abs(level), abs(level - 1)) > 1e-6 for level in pins):
                    raise spice.SimulationError(f"{name}: CM pins at {pins} of VDD")
                code = int(round(pins[0])) + 2 * int(round(pins[1]))
                if (tap, code) in seen:
                    raise spice.SimulationError(f"{name}: taps {tap}, CM code {code} twice")
                seen.add((tap, code))
                for tag in DATA:
                    cm = (data[f"v(txp_{tag})"][row] + data[f"v(txn_{tag})"][row]) / 2
                    records.append({"tap": tap, "code": code, "data": tag,
                                    "error": (cm - figures.cm_target(vdd, code)) * 1e3})
    if len(seen) != len(TAPS) * len(CM_CODES):
        raise spice.SimulationError(f"{name}: {len(seen)} of {len(TAPS) * len(CM_CODES)} code pairs")
    return records


# MIRROR RATIO KNOWN ANSWER

def mirror_check(corner, text, table):
    """Pad CM shift when the diode feeding every top source's gate is 1 % stronger, against the
    shift that the sense pairs' conductances predict."""
    cmfb = "xdriver." + decks.instance_path(decks.DRIVER.read_text(), "xcmfb")
    devices = [f"{cmfb}.ndiode_{k}" for k in range(ARRAY)]
    probes = ["v(txp)", "v(txn)", *[f"@n.{d}[ids]" for d in devices]]
    for sense, reference, tail in PAIRS.values():
        for k in range(ARRAY):
            probes += [f"@n.{cmfb}.{sense}_{k}[gm]", f"@n.{cmfb}.{reference}_{k}[gm]", f"@n.{cmfb}.{tail}_{k}[gds]"]
    body = [*decks.code_sources(table["reset"], corner.vdd), *decks.static_data(0, 0, corner.vdd),
            *decks.driver_copy(load="dc")]
    warm = f"dc {decks.warm_sweep(corner.temp)}"
    control = [warm, f"print {' '.join(probes[2:])} > mirror_devices.txt", "wrdata mirror_before.dat v(txp) v(txn)",
               *[f"alter @n.{d}[m] = {1 + RATIO_ERROR}" for d in devices],
               warm, "wrdata mirror_after.dat v(txp) v(txn)"]
    make = lambda options: decks.deck("CM shift with one mirror ratio off", corner.header, text,  # noqa: E731
                                      body, control, options=options)
    _, cpu = decks.run_either(corner.folder, "mirror", make, "klu reltol=1e-5")
    before = decks.read_values(corner.folder / "mirror_devices.txt", probes[2:])
    cm = []
    for name in ("mirror_before", "mirror_after"):
        data = decks.read_rows(corner.folder / f"{name}.dat", ["v(txp)", "v(txn)"])
        cm.append(float(data["v(txp)"][0] + data["v(txn)"][0]) / 2)
    shift = cm[1] - cm[0]
    diode = sum(before[f"@n.{d}[ids]"] for d in devices)
    pairs = []
    for sense, reference, tail in PAIRS.values():
        total = lambda device, what: sum(abs(before[f"@n.{cmfb}.{device}_{k}[{what}]"])  # noqa: E731
                                         for k in range(ARRAY))
        pairs.append((total(sense, "gm"), total(reference, "gm"), total(tail, "gds")))
    return shift, figures.mirror_shift(RATIO_ERROR, diode, pairs), cpu


# PRBS7

def prbs_run(corner, text, tap, code, name):
    pre, post, tail = TAPS[tap]
    levels = codes.levels(pre=pre, post=post, tail=tail, cm=code)
    if ((codes.units(levels, "pre"), codes.units(levels, "post"), codes.value(levels, "tail"),
         codes.value(levels, "cm")) != (pre, post, tail, code)):
        raise codes.CodeError(f"the logic put out {levels} for taps {TAPS[tap]}, CM code {code}")
    bits = [0] * LEAD_BITS + [int(b) for b in prbs7(127)] + [0] * 2
    stop = START + len(bits) * UI
    body = [*decks.code_sources(levels, corner.vdd), *decks.pattern_data(bits, START, corner.vdd),
            *decks.driver_copy()]
    # The step ceiling is 4 ps. At 8 ps the worst seed's transient stopped at ff_cold with
    # "timestep too small" at dmain once the predriver pull-ups grew; 4 ps was within 0.1 mV
    # of 3 ps at ss_hot.
    control = ["save v(txp) v(txn)", f"tran 1p {stop:.4e} 0 {PRBS_STEP:.3e}", f"wrdata {name}.dat v(txp) v(txn)"]
    cpu = decks.run_transient(corner, name, "driver common mode with PRBS7", text, body, control)
    data = spice.read_table(corner.folder / f"{name}.dat", ["v(txp)", "v(txn)"])
    t, cm = data["time"], (data["v(txp)"] + data["v(txn)"]) / 2
    first = START + LEAD_BITS * UI
    error = (figures.time_average(t, cm, first, t[-1]) - figures.cm_target(corner.vdd, code)) * 1e3
    return error, figures.peak_to_peak(t, cm, first, t[-1]) * 1e3, cpu


def main():
    corner = decks.corner_from_env("cm")
    result = {}
    try:
        table, cm_table = code_table()
        shift, cpu = decks.threshold_shift(corner)
        result["delvtrand_vth_shift_mv"] = shift * 1e3

        cells_text = corner.cells.read_text()
        driver_text = decks.DRIVER.read_text()
        channel = decks.channel_dc(corner.folder)
        plain, _ = decks.mismatch_netlist(cells_text, driver_text, 0.0, 0)
        merged = decks.product_netlist(corner.cells)

        measured, predicted, more = mirror_check(corner, plain + channel, table)
        cpu += more
        result.update({"mirror_shift_mv": measured * 1e3, "mirror_predicted_mv": predicted * 1e3,
                       "mirror_ratio": measured / predicted})

        nominal, more = static_deck(corner, merged + channel, table, cm_table, "nominal")
        cpu += more
        start, more = static_start(corner, plain + channel, table, cm_table)
        cpu += more
        records, draws = [], []
        for seed in SEEDS:
            text, offsets = decks.mismatch_netlist(cells_text, driver_text, SIGMA, seed)
            draws += offsets.values()
            found, more = static_deck(corner, text + channel, table, cm_table, f"seed{seed}", start)
            cpu += more
            records += [{**r, "seed": seed} for r in found]
        worst = figures.worst_error(records)
        static_mean = np.mean([r["error"] for r in records
                               if (r["seed"], r["tap"], r["code"]) == (worst["seed"], worst["tap"], worst["code"])])
        nominal_mean = np.mean([r["error"] for r in nominal
                                if (r["tap"], r["code"]) == (worst["tap"], worst["code"])])
        spread = [r["error"] for r in records
                  if (r["tap"], r["code"], r["data"]) == (worst["tap"], worst["code"], worst["data"])]

        worst_text, _ = decks.mismatch_netlist(cells_text, driver_text, SIGMA, worst["seed"])
        prbs_error, prbs_pp, more = prbs_run(corner, worst_text, worst["tap"], worst["code"], "prbs_worst")
        cpu += more
        nominal_prbs, nominal_pp, more = prbs_run(corner, merged, worst["tap"], worst["code"], "prbs_nominal")
        cpu += more

        result.update({
            "cm_error_mv": max(abs(worst["error"]), abs(prbs_error), abs(nominal_prbs)),
            "mismatch_seeds": len(SEEDS),
            "mismatch_sigma_mv": SIGMA * 1e3,
            "offset_std_mv": float(np.std(draws)) * 1e3,
            "offsets_per_seed": len(draws) / len(SEEDS),
            "static_worst_mv": worst["error"],
            "worst_seed": worst["seed"],
            "worst_cm_code": worst["code"],
            "worst_pre_units": TAPS[worst["tap"]][0],
            "worst_post_units": TAPS[worst["tap"]][1],
            "worst_tail_code": TAPS[worst["tap"]][2],
            "worst_data_high": int(worst["data"] == "hi"),
            "seed_sigma_mv": float(np.std(spread)),
            "nominal_static_worst_mv": figures.worst_error(nominal)["error"],
            "static_mean_mv": static_mean,
            "prbs_mv": prbs_error,
            "prbs_static_gap_mv": prbs_error - static_mean,
            "prbs_cm_pp_mv": prbs_pp,
            "nominal_static_mean_mv": nominal_mean,
            "nominal_prbs_mv": nominal_prbs,
            "nominal_prbs_static_gap_mv": nominal_prbs - nominal_mean,
            "nominal_prbs_cm_pp_mv": nominal_pp,
            "cpu_s": cpu,
        })
    except (spice.SimulationError, MeasureError, codes.CodeError, ValueError) as error:
        decks.fail("cm", error)
    decks.print_figures(result)
    error = offset_error(result)
    if error:
        decks.fail("cm", error)


if __name__ == "__main__":
    main()
