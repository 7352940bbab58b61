#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from durbridge import codes, lane, netlist, spice
from durbridge import detector as dd
from durbridge.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_CELLS = {"duty_detect", "strongarm"}
MISMATCH = 4e-12
PULSE_WIDTH = 1e-12      # positive pulses of txp - txn this much longer than negative ones
SEGMENT = 15e-9
START = 100e-12
EDGE = 20e-12
# pad-like source: the back-termination beside the line, and the pad with the driver's drains
PAD_RESISTANCE = 25
PAD_CAPACITANCE = "300f"
LOGIC_RESISTANCE = 500   # a small logic buffer driving swap and strobe
WINDOW = 16 * dd.PERIOD
DECISION_WINDOW = 50e-12   # short steps after a strobe edge
# Strobe rises this long before a segment ends and is high for 1 ns. Its edges fall half a
# UI from the pad edges, so that no two breakpoints nearly meet.
STROBE_LEAD = 1.5e-9 - dd.UI / 2

SEQUENCE = [
    dd.Segment(SEGMENT, "1010", -MISMATCH, 0),
    dd.Segment(SEGMENT, "1010", 0.0, 0),
    dd.Segment(SEGMENT, "1010", MISMATCH, 0),
    dd.Segment(SEGMENT, "0101", MISMATCH, 0),
    dd.Segment(SEGMENT, "0101", 0.0, 0),
    dd.Segment(SEGMENT, "0101", -MISMATCH, 0),
    dd.Segment(SEGMENT, "0101", -MISMATCH, 1),
    dd.Segment(SEGMENT, "1010", -MISMATCH, 1),
    dd.Segment(SEGMENT, "1010", MISMATCH, 1),
]


def cells(path):
    """Cells of the netlist, the detector's with their arrays merged: this bench draws no mismatch."""
    text = Path(path).read_text()
    subs = netlist.read_subckts(text)
    missing = DETECTOR_CELLS - set(subs)
    if missing:
        raise SystemExit(f"duty_detect: {', '.join(sorted(missing))} not in the netlist")
    others = "\n".join(f".subckt {s.name} {' '.join(s.ports)}\n" + "\n".join(s.lines) + "\n.ends"
                       for name, s in subs.items() if name not in DETECTOR_CELLS)
    merged = "\n".join(netlist.merge_devices(subs[name]) for name in sorted(DETECTOR_CELLS))
    return others, merged


# taps of the block bench, which runs without the model
BLOCK_TAPS = {"pre": codes.BLOCK_PRE_CODE, "post": codes.BLOCK_POST_CODE, "tail": codes.BLOCK_TAIL_CODE}


def pad_levels(header, driver_cells, vdd, folder, taps):
    """The pads' swing and common mode at the taps (register writes of pre, post and tail),
    from this bench's own run."""
    levels = codes.levels(**taps)
    deck = folder / "pad.sp"
    deck.write_text(dd.pad_deck(header, driver_cells, ROOT, codes.sources(levels, high=str(vdd)),
                                vdd, spice.END_MARK))
    log, cpu = spice.run(deck, folder)
    return (*dd.read_pad(log), cpu)


# The transient can stop with "timestep too small" inside a comparator decision, at a point
# that moves with the integration method: with the trapezoidal rule at the first strobe at
# ff_cold, with Gear at the third strobe at tt. There a step of 4 or 5 ps through the
# regeneration was accepted and no step from it converged, so the last attempt holds the
# step to 2 ps along the strobe edges. The figures come from a run that reached its end.
ATTEMPTS = [(".options itl4=100 abstol=1e-10 vntol=1e-5", False),
            (".options method=gear itl4=100", False),
            (".options itl4=100 abstol=1e-10 vntol=1e-5", True)]


def run_transient(build, deck, folder, attempts=ATTEMPTS, first=0):
    """Run build(short_steps) with each attempt's options, from the first given, until one
    reaches its end. Returns the log, the CPU seconds of every attempt and the attempt used."""
    spent = 0.0
    for i in range(first, len(attempts)):
        options, short_steps = attempts[i]
        deck.write_text(build(short_steps).replace("\nOPTIONS\n", f"\n{options}\n"))
        try:
            log, cpu = spice.run(deck, folder)
            return log, spent + cpu, i
        except spice.SimulationError as error:
            spent += getattr(error, "cpu", 0.0)
            if "timestep too small" not in getattr(error, "log", "").lower() or i == len(attempts) - 1:
                raise


def logic_points(times, vdd, hold=0.0):
    """PWL of a logic line that steps at the given (time, level) pairs.

    hold adds a point every 2 ps along each edge and for that long after it. Each is a
    breakpoint, which keeps the time step short through a comparator decision.
    """
    points, level = [(0.0, 0.0)], 0
    for time, new in times:
        if new != level:
            points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, new * vdd)]
            if hold:
                steps = int(round((EDGE + hold) / 2e-12))
                points[-1:] = [(time - EDGE / 2 + k * 2e-12, vdd * (level + (new - level) * min(1.0, k * 2e-12 / EDGE)))
                               for k in range(1, steps + 1)]
            level = new
    return points


def detector_deck(header, merged, amplitude, common, vdd, short_steps):
    starts = dd.segment_starts(SEQUENCE, START)
    transitions = dd.pad_transitions(SEQUENCE, START, PULSE_WIDTH)
    swap = [(start, s.swap) for start, s in zip(starts, SEQUENCE)]
    strobe = []
    for end in starts[1:]:
        strobe += [(end - STROBE_LEAD, 1), (end - STROBE_LEAD + 1e-9, 0)]
    stop = starts[-1]
    saved = "v(detectp) v(detectn) v(decision) v(strobe)"
    return "\n".join([
        "* duty detector and comparator on pad-like waveforms",
        f".include {header}",
        merged,
        f"vdd vdd 0 {vdd}",
        dd.pwl_source("vpadp", "padp", dd.pad_points(transitions, common, amplitude, 1, EDGE)),
        dd.pwl_source("vpadn", "padn", dd.pad_points(transitions, common, amplitude, -1, EDGE)),
        f"rpadp padp txp {PAD_RESISTANCE}",
        f"rpadn padn txn {PAD_RESISTANCE}",
        f"cpadp txp 0 {PAD_CAPACITANCE}",
        f"cpadn txn 0 {PAD_CAPACITANCE}",
        dd.pwl_source("vswap", "swap_source", logic_points(swap, vdd)),
        dd.pwl_source("vstrobe", "strobe_source", logic_points(strobe, vdd, DECISION_WINDOW * short_steps)),
        f"rswap swap_source swap {LOGIC_RESISTANCE}",
        f"rstrobe strobe_source strobe {LOGIC_RESISTANCE}",
        "xdetect txp txn swap detectp detectn vdd 0 duty_detect",
        "xcompare detectp detectn strobe decision vdd 0 strongarm",
        *[f"cw{net} {net} 0 {{0.15f*cfac*wfac}}" for net in
          ["txp", "txn", "swap", "strobe", "decision", "detectp", "detectn"]],
        dd.nodesets("xdetect", "xcompare", vdd),
        "OPTIONS",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 1p {stop * 1e9:.4f}n 0 5p",
        f"wrdata detector.dat {saved}",
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


def analyse(data, vdd, sense_mv_per_ps):
    t = data["time"]
    out = (data["v(detectp)"] - data["v(detectn)"]) * 1e3
    starts = dd.segment_starts(SEQUENCE, START)
    means, ripples, stops, decisions = {}, [], [], []
    for segment, end in zip(SEQUENCE, starts[1:]):
        stop = end - STROBE_LEAD - 0.1e-9
        key = (segment.pattern, round(segment.mismatch * 1e12), segment.swap)
        means[key] = dd.window_mean(t, out, stop - WINDOW, stop)
        ripples.append(dd.window_ripple(t, out, stop - WINDOW, stop))
        stops.append(stop)
        decisions.append(int(dd.levels_at(t, data["v(decision)"], [end - 50e-12], vdd / 2)[0]))
    # every step after the first settles to within 0.1 ps of UI mismatch
    m = round(MISMATCH * 1e12)
    band = 0.1 * abs(means[("1010", m, 0)] - means[("1010", -m, 0)]) / (2 * m)
    settles = []
    for k in range(1, len(SEQUENCE)):
        key = (SEQUENCE[k].pattern, round(SEQUENCE[k].mismatch * 1e12), SEQUENCE[k].swap)
        settles.append(dd.settle_time(t, out, starts[k], stops[k], means[key], band))
    result = dd.analyse_detector(means, ripples, settles, m)
    expected = [int(means[(s.pattern, round(s.mismatch * 1e12), s.swap)] > 0) for s in SEQUENCE]
    figures = {
        "gain_mv_per_ps": result.gain,
        "gain_swapped_mv_per_ps": result.gain_swapped,
        "gain_0101_mv_per_ps": result.gain_0101,
        "detector_gain": result.gain / sense_mv_per_ps,
        "output_offset_mv": result.offset_mv,
        "pulse_width_term_ps": result.pulse_width_ps,
        "pulse_width_injected_ps": PULSE_WIDTH * 1e12,
        "even_odd_reversed": int(result.gain * result.gain_0101 < 0),
        "pulse_width_kept": int(result.pulse_width_ps * PULSE_WIDTH > 0),
        "ripple_mv": result.ripple_mv,
        "ripple_ps": result.ripple_mv / abs(result.gain),
        "settle_ns": result.settle_ns * 1e9,
        "decision_errors": sum(d != e for d, e in zip(decisions, expected)),
    }
    for segment, key in zip(SEQUENCE, means):
        name = f"out_{segment.pattern}_{key[1]:+d}ps_swap{segment.swap}_mv".replace("+", "p").replace("-", "m")
        figures[name] = means[key]
    return figures


def characterise(folder, header, cells_path, vdd, taps):
    """Detector and comparator on pad-like waveforms with the pads' swing and common mode at
    the taps; the figures of the bench."""
    folder = Path(folder)
    driver_cells, merged = cells(cells_path)
    amplitude, common, pad_cpu = pad_levels(header, driver_cells, vdd, folder, taps)
    # short steps every time, since each run holds nine strobes
    attempts = [(options, True) for options, _ in ATTEMPTS[:2]]
    _, cpu, _ = run_transient(lambda short: detector_deck(header, merged, amplitude, common, vdd, short),
                              folder / "detector.sp", folder, attempts)
    data = spice.read_table(folder / "detector.dat", ["v(detectp)", "v(detectn)", "v(decision)"])
    sense = amplitude * 1e3 / (dd.PERIOD * 1e12)
    return {"pad_amplitude_mv": amplitude * 1e3, "pad_common_mode_mv": common * 1e3,
            "sense_mv_per_ps": sense, **analyse(data, vdd, sense), "cpu_s": pad_cpu + cpu}


def main():
    header, cells_path, folder, vdd = lane.environment()
    try:
        figures = characterise(folder, header, cells_path, vdd, BLOCK_TAPS)
    except (spice.SimulationError, MeasureError, codes.CodeError) as error:
        print(f"duty_detect: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
