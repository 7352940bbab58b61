#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from durbridge import codes, lane, netlist, spice
from durbridge import detector as dd
from durbridge.driver_decks import NEWTON_ONLY, OWN_ORDER
from durbridge.measure import MeasureError
from duty_detect import (ATTEMPTS, BLOCK_TAPS, DECISION_WINDOW, DETECTOR_CELLS, LOGIC_RESISTANCE, PAD_RESISTANCE,
                         cells, logic_points, pad_levels, run_transient)

SEEDS = range(1, 21)
SIGMA = 0.010
SPAN = 2e-3              # first bracket at the sense point, over two sigma of the comparator alone
RESOLUTION = 0.25e-3
STROBE = 40e-12          # strobe edge centre
STOP = 0.16e-9
DECISION_INPUT = 0.5e-12  # half an adjuster step of UI mismatch, for the decision time

# DELVTRAND ON ONE DEVICE

def threshold_deck(header, shift, vdd):
    """Gate voltage at 1 uA (drain at vdd) of one n and one p device, without and with delvtrand."""
    return "\n".join([
        "* delvtrand on one device",
        f".include {header}",
        f"vdd vdd 0 {vdd}",
        "vgn gn 0 0",
        "vgp gp 0 0",
        "vdn0 dn0 0 {vdd}",
        "vdn1 dn1 0 {vdd}",
        "vdp0 dp0 0 0",
        "vdp1 dp1 0 0",
        "N0 dn0 gn 0 0 nmos_lvt l=20n nfin=1",
        f"N1 dn1 gn 0 0 nmos_lvt l=20n nfin=1 delvtrand={shift}",
        "N2 dp0 gp vdd vdd pmos_lvt l=20n nfin=1",
        f"N3 dp1 gp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={shift}",
        ".control",
        "dc vgn 0 {vdd} 0.5m",
        "meas dc n0 when i(vdn0)=-1u",
        "meas dc n1 when i(vdn1)=-1u",
        "echo threshold n0 $&n0",
        "echo threshold n1 $&n1",
        "dc vgp {vdd} 0 -0.5m",
        "meas dc p0 when i(vdp0)=1u",
        "meas dc p1 when i(vdp1)=1u",
        "echo threshold p0 $&p0",
        "echo threshold p1 $&p1",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]).replace("{vdd}", str(vdd)) + "\n"


# SEEDED CELLS
# Each seed's detector is solved at two inputs for its gain and output offset, and each
# seed's comparator is searched for its trip behind a nominal detector. The trip at the
# sense point is then (comparator trip - detector offset) / detector gain, at a quarter
# of the CPU time of searching with both cells seeded.

def guess_deck(header, merged, common, vdd, start, order, output):
    """Operating point of one nominal detector and comparator, printed for the seeded decks."""
    return "\n".join([
        "* nominal operating point for the seeded decks",
        f".include {header}",
        merged,
        f"vdd vdd 0 {vdd}",
        "vswap swap 0 0",
        "vstrobe strobe 0 0",
        *pad_lines("", common, 0.0),
        "xdetect txp txn swap detectp detectn vdd 0 duty_detect",
        "xcompare detectp detectn strobe decision vdd 0 strongarm",
        start,
        ".control",
        order,
        "op",
        f"print all > {output}",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


def guessed(guess, tag, vdd, decision=0):
    """Nodesets of one tagged copy from the nominal operating point, its latch holding decision.

    With 20 copies the general nodesets leave Newton short at the cold corners, and gmin
    stepping then doubles the time of a pass.
    """
    renames = {"xdetect.": f"xdetect{tag}.", "xcompare.": f"xcompare{tag}.",
               "detectp": f"detectp{tag}", "detectn": f"detectn{tag}", "decision": f"decision{tag}"}
    values = []
    for node, value in with_decision(guess, "xcompare", "decision", vdd, decision).items():
        for old, new in renames.items():
            if node == old or node.startswith(old) and old.endswith("."):
                values.append(f"v({new}{node[len(old):]})={value:.6g}")
                break
    if not values:
        raise MeasureError("the nominal operating point holds no detector or comparator node")
    return ".nodeset " + " ".join(values)


# LATCH AT THE CORNER
# A fresh operating point at x_ss_cold_slow_rc left Newton short, and gmin stepping then ended
# at the SR latch's metastable point (q and qb at 0.333 V) in spite of the nodesets. The
# nominal pair is solved at 25 C instead, its latch is set to a decision, and Newton alone
# then finds the corner's solution from there. Every later deck starts from that solution by
# Newton alone, so that an operating point either holds a decided latch or fails.

def with_decision(solution, compare, output, vdd, decision):
    """solution with the comparator's latch and output moved to the rails of decision."""
    levels = {f"{compare}.q": decision * vdd, f"{compare}.qb": (1 - decision) * vdd, output: decision * vdd}
    missing = [node for node in levels if node not in solution]
    if missing:
        raise MeasureError(f"the operating point lacks {', '.join(missing)}")
    return {**solution, **levels}


def latch_state(q, qb, vdd, name="the comparator"):
    """The decision that an SR latch holds, from q and qb; a latch within vdd/2 of balance holds none."""
    if not (np.isfinite(q) and np.isfinite(qb)):
        raise MeasureError(f"the latch of {name} has no finite level")
    if abs(q - qb) < vdd / 2:
        raise MeasureError(f"the latch of {name} holds no decision: q {q:.4g} V, qb {qb:.4g} V")
    return int(q > qb)


def latch_vectors(tag):
    return [f"v(xcompare{tag}.q)", f"v(xcompare{tag}.qb)"]


def starting_decisions(data, tags, vdd):
    """The decision that each tagged comparator's latch holds at the first point of a transient."""
    decisions = []
    for tag in tags:
        q, qb = latch_vectors(tag)
        if q not in data or qb not in data:
            raise MeasureError(f"the latch of xcompare{tag} was not saved")
        decisions.append(latch_state(data[q][0], data[qb][0], vdd, f"xcompare{tag}"))
    return decisions


def run_checked(deck, folder):
    log, cpu = spice.run(deck, folder)
    lane.refuse_pseudo_transient(log, deck)
    return log, cpu


def nominal_start(header, merged, common, vdd, folder):
    """The nominal pair's operating point at the corner with the latch holding 0, and the CPU seconds."""
    warm = folder / "header_warm.spice"
    warm.write_text(lane.warm_header(Path(header).read_text()))
    deck = folder / "guess_warm.sp"
    deck.write_text(guess_deck(warm, merged, common, vdd, dd.nodesets("xdetect", "xcompare", vdd), OWN_ORDER,
                               "guess_warm.txt"))
    _, cpu = run_checked(deck, folder)
    start = with_decision(spice.read_operating_point(folder / "guess_warm.txt"), "xcompare", "decision", vdd, 0)

    deck = folder / "guess.sp"
    nodesets = ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in start.items())
    deck.write_text(guess_deck(header, merged, common, vdd, nodesets, NEWTON_ONLY, "guess.txt"))
    _, more = run_checked(deck, folder)
    guess = spice.read_operating_point(folder / "guess.txt")
    if latch_state(guess.get("xcompare.q", np.nan), guess.get("xcompare.qb", np.nan), vdd) != 0:
        raise MeasureError("the nominal latch left the decision it started from")
    return guess, cpu + more


def seeded_cells(text, name, stream):
    """Every seed's own copy of one cell, with delvtrand on every device.

    stream keeps the two cells' draws apart within a seed."""
    sub = netlist.read_subckts(text)[name]
    own = f".subckt {name} {' '.join(sub.ports)}\n" + "\n".join(sub.lines) + "\n.ends"
    copies, devices = [], 0
    for seed in SEEDS:
        copy, values = dd.with_delvtrand(dd.renamed(own, {name}, f"_s{seed}"), (seed, stream), SIGMA)
        copies.append(copy)
        devices += len(values)
    return "\n".join(copies), devices


def pad_lines(tag, common, x):
    return [
        f"vpadp{tag} padp{tag} 0 {common + x / 2:.9f}",
        f"vpadn{tag} padn{tag} 0 {common - x / 2:.9f}",
        f"rpadp{tag} padp{tag} txp{tag} {PAD_RESISTANCE}",
        f"rpadn{tag} padn{tag} txn{tag} {PAD_RESISTANCE}",
    ]


def detectors_deck(header, seeded, merged, common, vdd, guess):
    """Operating points of the seeded detectors at -span and +span, loaded by nominal comparators."""
    lines = ["* seeded detectors at two inputs", f".include {header}", merged, seeded, f"vdd vdd 0 {vdd}",
             "vswap swap 0 0", "vstrobe strobe 0 0"]
    for seed in SEEDS:
        lines += [
            *pad_lines(seed, common, -SPAN),
            f"xdetect{seed} txp{seed} txn{seed} swap detectp{seed} detectn{seed} vdd 0 duty_detect_s{seed}",
            f"xcompare{seed} detectp{seed} detectn{seed} strobe decision{seed} vdd 0 strongarm",
            guessed(guess, seed, vdd),
        ]
    lines += [".control", NEWTON_ONLY]
    for x in (-SPAN, SPAN):
        lines += [f"alter vpadp{seed} dc = {common + x / 2:.9f}\nalter vpadn{seed} dc = {common - x / 2:.9f}"
                  for seed in SEEDS]
        lines += ["op"] + [f"let o = v(detectp{seed}) - v(detectn{seed})\necho detector {seed} {x:.6e} $&o"
                           for seed in SEEDS]
    lines += [f"echo {spice.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparators_deck(header, seeded, merged, common, inputs, vdd, guess, short_steps=False):
    lines = [
        "* seeded comparators behind nominal detectors",
        f".include {header}",
        merged,
        seeded,
        f"vdd vdd 0 {vdd}",
        "vswap swap_source 0 0",
        f"rswap swap_source swap {LOGIC_RESISTANCE}",
        dd.pwl_source("vstrobe", "strobe_source",
                      logic_points([(STROBE, 1)], vdd, DECISION_WINDOW * short_steps)),
        "cwswap swap 0 {0.15f*cfac*wfac}",
    ]
    saved = []
    for seed, x in zip(SEEDS, inputs):
        lines += [
            *pad_lines(seed, common, x),
            f"rstrobe{seed} strobe_source strobe{seed} {LOGIC_RESISTANCE}",
            f"xdetect{seed} txp{seed} txn{seed} swap detectp{seed} detectn{seed} vdd 0 duty_detect",
            f"xcompare{seed} detectp{seed} detectn{seed} strobe{seed} decision{seed} vdd 0 strongarm_s{seed}",
            *[f"cw{net}{seed} {net}{seed} 0 {{0.15f*cfac*wfac}}" for net in
              ["txp", "txn", "strobe", "decision", "detectp", "detectn"]],
            guessed(guess, seed, vdd),
        ]
        saved += [f"v(detectp{seed})", f"v(detectn{seed})", f"v(decision{seed})", *latch_vectors(seed)]
    lines += [
        "OPTIONS",
        ".control",
        NEWTON_ONLY,
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran 1p {STOP * 1e9:.3f}n 0 4p",
        f"wrdata seeds.dat {' '.join(saved)}",
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


class SeededRuns:
    """Runs every seed's comparator at its own sense-point input, one ngspice run a pass."""

    def __init__(self, header, seeded, merged, common, vdd, folder, guess):
        self.header, self.seeded, self.merged, self.guess = header, seeded, merged, guess
        self.common, self.vdd, self.folder = common, vdd, folder
        self.outputs = []
        self.cpu = 0.0
        self.attempt = 0

    def __call__(self, inputs):
        decks = {}

        def build(short_steps):
            text, decks["saved"] = comparators_deck(self.header, self.seeded, self.merged, self.common, inputs,
                                                    self.vdd, self.guess, short_steps)
            return text
        # A pass starts with the attempt that finished the pass before. Gear is left out: in these
        # decks it stopped at ff_cold where the short steps did not.
        _, cpu, self.attempt = run_transient(build, self.folder / "seeds.sp", self.folder,
                                             [ATTEMPTS[0], ATTEMPTS[2]], self.attempt)
        saved = decks["saved"]
        self.cpu += cpu
        data = spice.read_table(self.folder / "seeds.dat", saved)
        if any(starting_decisions(data, SEEDS, self.vdd)):
            raise MeasureError("a seeded latch did not start at 0")
        self.outputs.append((np.array(inputs, dtype=float),
                             np.array([data[f"v(detectp{s})"][0] - data[f"v(detectn{s})"][0] for s in SEEDS])))
        return np.array([int(data[f"v(decision{s})"][-1] > self.vdd / 2) for s in SEEDS])

    def nominal(self):
        """Gain and output offset of the nominal detector, from the first two passes (-span, +span)."""
        (low, out_low), (high, out_high) = self.outputs[:2]
        gain = (out_high - out_low) / (high - low)
        return gain, (out_high + out_low) / 2


# DECISION TIME

def decision_deck(header, merged, common, step, vdd, guess, short_steps=False):
    lines = [
        "* decision time of the nominal comparator",
        f".include {header}",
        merged,
        f"vdd vdd 0 {vdd}",
        "vswap swap_source 0 0",
        f"rswap swap_source swap {LOGIC_RESISTANCE}",
        dd.pwl_source("vstrobe", "strobe_source",
                      logic_points([(4 * STROBE, 1)], vdd, DECISION_WINDOW * short_steps)),
    ]
    for name, sign, start in [("up", 1, 0), ("down", -1, 1)]:
        lines += [
            f"vpadp{name} padp{name} 0 {common + sign * step / 2:.9f}",
            f"vpadn{name} padn{name} 0 {common - sign * step / 2:.9f}",
            f"rpadp{name} padp{name} txp{name} {PAD_RESISTANCE}",
            f"rpadn{name} padn{name} txn{name} {PAD_RESISTANCE}",
            f"rstrobe{name} strobe_source strobe{name} {LOGIC_RESISTANCE}",
            f"xdetect{name} txp{name} txn{name} swap detectp{name} detectn{name} vdd 0 duty_detect",
            f"xcompare{name} detectp{name} detectn{name} strobe{name} decision{name} vdd 0 strongarm",
            f"cwdecision{name} decision{name} 0 {{0.15f*cfac*wfac}}",
            # the latch starts at the other decision, so that the output moves
            guessed(guess, name, vdd, start),
        ]
    saved = " ".join(["v(strobeup) v(strobedown) v(decisionup) v(decisiondown)",
                      *latch_vectors("up"), *latch_vectors("down")])
    lines += [
        "OPTIONS",
        ".control",
        NEWTON_ONLY,
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 1p {STOP * 1e9 + 0.2:.3f}n 0 2p",
        f"wrdata decision.dat {saved}",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    header, cells_path = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not cells_path:
        raise SystemExit("strongarm: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    driver_cells, merged = cells(cells_path)
    figures = {}
    try:
        deck = folder / "threshold.sp"
        deck.write_text(threshold_deck(header, SIGMA, vdd))
        log, cpu = spice.run(deck, folder)
        shift_n, shift_p = dd.read_threshold_shifts(log)
        if max(abs(abs(shift_n) - SIGMA), abs(abs(shift_p) - SIGMA)) > 0.05 * SIGMA:
            raise MeasureError(f"delvtrand of {SIGMA * 1e3:g} mV moved the thresholds by "
                               f"{shift_n * 1e3:.3f} and {shift_p * 1e3:.3f} mV")
        figures["delvtrand_shift_n_mv"] = shift_n * 1e3
        figures["delvtrand_shift_p_mv"] = shift_p * 1e3

        amplitude, common, pad_cpu = pad_levels(header, driver_cells, vdd, folder, BLOCK_TAPS)
        lane.refuse_pseudo_transient((folder / "pad.log").read_text(), folder / "pad.sp")
        sense = amplitude * 1e3 / (dd.PERIOD * 1e12)
        cpu += pad_cpu

        guess, guess_cpu = nominal_start(header, merged, common, vdd, folder)
        cpu += guess_cpu

        step = DECISION_INPUT * sense * 1e9
        _, decision_cpu, _ = run_transient(lambda short: decision_deck(header, merged, common, step, vdd, guess, short),
                                           folder / "decision.sp", folder)
        cpu += decision_cpu
        data = spice.read_table(folder / "decision.dat", ["v(strobeup)", "v(strobedown)", "v(decisionup)",
                                                             "v(decisiondown)", *latch_vectors("up"),
                                                             *latch_vectors("down")])
        if starting_decisions(data, ["up", "down"], vdd) != [0, 1]:
            raise MeasureError("the decision deck's latches did not start at 0 and 1")
        t = data["time"]
        delays = [dd.decision_delay(t, data[f"v(strobe{name})"], data[f"v(decision{name})"], vdd / 2, edge)
                  for name, edge in [("up", "rise"), ("down", "fall")]]
        figures["decision_ps"] = max(delays) * 1e12

        text = Path(cells_path).read_text()
        seeded, detector_devices = seeded_cells(text, "duty_detect", 0)
        deck = folder / "detectors.sp"
        deck.write_text(detectors_deck(header, seeded, merged, common, vdd, guess))
        log, detector_cpu = run_checked(deck, folder)
        cpu += detector_cpu
        detectors = dd.read_detector_outputs(log, SEEDS, SPAN)
        gain = np.array([detectors[s][0] for s in SEEDS])
        output = np.array([detectors[s][1] for s in SEEDS])

        seeded, comparator_devices = seeded_cells(text, "strongarm", 1)
        runs = SeededRuns(header, seeded, merged, common, vdd, folder, guess)
        nominal_trips, widths = dd.search_trips(runs, len(SEEDS), SPAN, RESOLUTION)
        nominal_gain, nominal_output = runs.nominal()
        cpu += runs.cpu
    except (spice.SimulationError, MeasureError, codes.CodeError) as error:
        print(f"strongarm: {error}", file=sys.stderr)
        raise SystemExit(1)

    comparator = nominal_trips * nominal_gain + nominal_output
    trips = (comparator - output) / gain
    offsets = trips * gain * 1e3
    for seed, offset in zip(SEEDS, offsets):
        figures[f"offset_seed{seed}_mv"] = offset
    mean, sigma = dd.spread(offsets)
    _, sense_sigma = dd.spread(trips * 1e3)
    figures.update({
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_sense_sigma_mv": sense_sigma,
        "offset_sigma_ps": sense_sigma / sense,
        "offset_worst_ps": float(np.max(np.abs(trips * 1e3))) / sense,
        "comparator_sigma_mv": dd.spread(comparator * 1e3)[1],
        "gain_stage_sigma_mv": dd.spread(-output / gain * 1e3)[1],
        "detector_gain": float(np.mean(gain)),
        "sense_mv_per_ps": sense,
        "bracket_mv": float(np.max(widths * nominal_gain)) * 1e3,
        "passes": len(runs.outputs),
        "seeded_devices": detector_devices + comparator_devices,
        "cpu_s": cpu,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
