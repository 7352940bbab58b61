import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import lane, measure, netlist, padterm, progress, spice
from durbridge.codes import CodeError, levels as code_levels
from durbridge.prbs import prbs7

ROOT = lane.ROOT
UI = lane.UI
CLK2_PERIOD = 8 * UI
CLOCK_START = padterm.CLOCK_START
DATA = lane.DATA
SAVED = ["v(txp)", "v(txn)", "v(clk8p_src)"]


class RefLoadError(RuntimeError):
    """The reference-load run could not be built or measured."""


@dataclass
class Plan:
    bits: int = 127                 # one PRBS7 period, the bits that the lane compares
    # At tt the mismatch moved by at most 0.05 ps as the window's start moved from 0 to
    # 1 ns after the first bit reached the pads.
    settle: float = 0.5e-9
    # from the first word at the slice pins to its first bit at the pads (0.58 ns at tt);
    # the run stops this long after the window would close had the bit come at once
    latency: float = 1.0e-9
    injected: float = lane.Plan.injected
    clock_edge: float = lane.Plan.clock_edge
    source_ohms: float = lane.Plan.source_ohms
    step: float = lane.Plan.step    # the lane's own step, so both figures share it

    @property
    def first_word(self):
        """Half a clk2 period after the first bench clk2 rise, in the middle of the first
        stage's window, as in the pad term."""
        return CLOCK_START + 0.5 * CLK2_PERIOD

    @property
    def words(self):
        span = self.latency + self.settle + (self.bits + 2) * UI
        return math.ceil(span / CLK2_PERIOD) + 1

    @property
    def stop(self):
        return self.first_word + self.latency + self.settle + (self.bits + 2) * UI


@dataclass
class Result:
    mismatch: float                 # even/odd UI mismatch at the pads, s
    injected: float
    window: tuple
    swing: float                    # differential peak to peak over the window, V
    cpu: float

    def figures(self, prefix="ref_load_"):
        return {
            f"{prefix}ui_mismatch_ps": abs(self.mismatch) * 1e12,
            f"{prefix}injected_ui_mismatch_ps": self.injected * 1e12,
            f"{prefix}window_start_ns": self.window[0] * 1e9,
            f"{prefix}swing_mvppd": self.swing * 1e3,
            f"{prefix}cpu_s": self.cpu,
        }


# DECK

def pattern(count):
    """The logic's PRBS7, count bits, from the first one after its seed, so that the pads
    move with the first bit."""
    bits = prbs7(count + 127)
    first = int(np.flatnonzero(bits)[0])
    return bits[first:first + count]


def data_sources(plan, vdd, bits):
    """d0..d7 from the host's levels through the kit buffers, one word a clk2 period, d0
    first on the line. Every pin starts low, as the logic's outputs do."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size != 8 * plan.words:
        raise RefLoadError(f"{bits.size} bits for {plan.words} words")
    words = bits.reshape(plan.words, 8)
    edge = plan.clock_edge
    lines = []
    for i, pin in enumerate(DATA):
        points = ["0 0"]
        level = 0
        for k, word in enumerate(words):
            if word[i] != level:
                at = plan.first_word + k * CLK2_PERIOD
                points.append(f"{at:.5e} {vdd * level:.4g} {at + edge:.5e} {vdd * word[i]:.4g}")
                level = word[i]
        lines.append(f"vdata_{pin} l_{pin} 0 pwl({' '.join(points)})")
        lines.append(f"xb_{pin} 0 vddl l_{pin} {pin} {lane.KIT_BUFFER}")
    return lines


def deck(plan, header, cells_text, levels_text, levels, ports, vdd, bits, analysis="tran", nodesets=None):
    instance, held = padterm.slice_instance(ports, list(levels), vdd)
    body = [
        "* durbridge reference load: slice at the written codes into the bench receiver alone",
        f".include {header}",
        cells_text,
        levels_text,
        f".include {ROOT / 'bench/parts/receiver.sp'}",
        f"vdd vdd 0 {vdd}",
        "iref 0 iref 50u",
        "riref iref 0 1meg",
        *lane.clock_sources(plan, vdd),
        *padterm.code_drivers(levels, vdd),
        *data_sources(plan, vdd, bits),
        *held,
        instance,
        "xreceiver txp txn rxload",
        *[f".nodeset v({node})={value:.6g}" for node, value in (nodesets or {}).items()],
        f".options num_threads=1 {lane.LATCH_OP_OPTIONS if analysis in ('op', 'ramp') else 'klu'} "
        "reltol=3e-3 vntol=1e-5 abstol=1e-10",
        ".control",
        padterm.FROM_NODESETS if nodesets else padterm.WARM_START,
        "set wr_singlescale",
        "set wr_vecnames",
        *(["op", "print all > start.txt"] if analysis == "op" else [
            f"dc {lane.supply_ramp(vdd)}", "set filetype=ascii", "write ramp.raw"]
          if analysis == "ramp" else [
            f"save {' '.join(SAVED)}",
            f"tran {plan.step:.3e} {plan.stop:.4e} 0 {plan.step:.3e}",
            f"wrdata refload.dat {' '.join(SAVED)}"]),
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


# MEASUREMENT

def analyse(data, plan, vdd, bits):
    """UI mismatch at the pads over the bits after the first one reaches them and the
    settle time has passed; the injected mismatch of the bench clock; the swing."""
    t = data["time"]
    tx = data["v(txp)"] - data["v(txn)"]
    first = np.flatnonzero(np.asarray(bits) > 0)
    if first.size == 0:
        raise measure.MeasureError("the pattern holds no one")
    arrivals = measure.crossings(t, tx, 0.0, "rise")
    arrivals = arrivals[arrivals > plan.first_word]
    if arrivals.size == 0:
        raise measure.MeasureError("no data reached the pads")
    if arrivals[0] - plan.first_word > plan.latency + first[0] * UI:
        raise measure.MeasureError(
            f"the first bit reached the pads {(arrivals[0] - plan.first_word) * 1e9:.2f} ns after the first "
            f"word, later than the {plan.latency * 1e9:.2f} ns allowed")
    start = arrivals[0] + plan.settle
    stop = start + plan.bits * UI
    if stop > t[-1]:
        raise measure.MeasureError("the record ends before the window closes")
    mismatch = measure.ui_mismatch(t, tx, UI, start, stop)
    injected = measure.duty_mismatch(t, data["v(clk8p_src)"], vdd / 2, start=plan.first_word)
    inside = (t >= start) & (t <= stop)
    return mismatch, injected, (start, stop), float(np.ptp(tx[inside]))


# RUN

def run(header, netlist_path, folder, vdd, writes, plan=None):
    """The slice at the codes that the register writes give, on PRBS7 into the bench
    receiver's 2 x 50 ohm and 150 fF alone, from the corner's own operating point."""
    plan = plan or Plan()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for needed in lane.LEVELS:
        if not (ROOT / needed).is_file():
            raise RefLoadError(f"missing {needed}; run make first")
    try:
        ports = padterm.slice_ports()
    except padterm.PadTermError as error:
        raise RefLoadError(str(error)) from error
    cells_text, levels_text = lane.slice_netlist(netlist_path)
    missing = padterm.missing_cells(cells_text, levels_text)
    if lane.KIT_BUFFER not in netlist.read_subckts(cells_text):
        missing.append(lane.KIT_BUFFER)
    if missing:
        raise RefLoadError(f"the netlist lacks the cells {', '.join(missing)}")
    try:
        levels = code_levels(**writes)
    except CodeError as error:
        raise RefLoadError(f"logic: {error}") from error
    bits = pattern(8 * plan.words)

    def write(head, analysis, nodesets, pins):
        try:
            return deck(plan, head, cells_text, levels_text, pins, ports, vdd, bits, analysis, nodesets)
        except padterm.PadTermError as error:
            raise RefLoadError(str(error)) from error

    progress.say("reference-load operating point")
    nodesets, op_cpu = padterm.operating_point(write, header, folder, levels, "refload", vdd)
    path = folder / "refload.sp"
    path.write_text(write(header, "tran", nodesets, levels))
    log, seconds = spice.run(path, folder, watch="reference-load transient")
    lane.refuse_pseudo_transient(log, path)
    data = spice.read_table(folder / "refload.dat", SAVED)
    mismatch, injected, window, swing = analyse(data, plan, vdd, bits)
    return Result(mismatch, injected, window, swing, op_cpu + seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the slice's UI mismatch into its reference load")
    for name in ("pre", "post", "tail", "dcc"):
        parser.add_argument(f"--{name}", type=int)
    options = parser.parse_args(argv)
    writes = {name: value for name, value in vars(options).items() if value is not None}
    header, cells, folder, vdd = lane.environment()
    try:
        result = run(header, cells, folder, vdd, writes)
    except (RefLoadError, padterm.PadTermError, spice.SimulationError, measure.MeasureError) as error:
        print(f"refload: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
