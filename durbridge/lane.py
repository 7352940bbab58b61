import os
import shutil
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from durbridge import detector, interface, measure, netlist, progress, spice

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BIT_RATE = 16e9

DRIVER_LEVEL = "spice/driver.sp"
LEVELS = ["spice/clockpath.sp", "spice/serializer.sp", DRIVER_LEVEL, "spice/txslice.sp"]
# DURBRIDGE_CHANNEL names another channel file for a run off the first channel (make channel2)
CHANNEL = os.environ.get("DURBRIDGE_CHANNEL", "build/bench/channel.sp")
# DURBRIDGE_DRIVER_SEED draws the driver's device offsets at that mismatch seed in the
# transistor lane, for a run outside CI (make seeded_lane); the training stays nominal
DRIVER_SEED = os.environ.get("DURBRIDGE_DRIVER_SEED")
PARTS = [CHANNEL, "bench/parts/receiver.sp"]
HOST = "build/rtl/lane_logic.vvp"
# ngspice lowercases d_cosim's sim_args, so the logic image is copied into the run folder
# under a lowercase name and opened from there, wherever the checkout lies.
HOST_COPY = "lane_logic.vvp"
KIT_BUFFER = "HB1xp67_ASAP7_75t_L"
MERGEABLE = {"bridge_unit", "predriver"}

# SUPPLY BLOCKS
# Each block takes a source of its own at the lane's supply. What the slice's own vdd pin
# still draws is the unassigned part, and the total is the sum of all of them.
PREDRIVERS = ("xpremain0", "xpremain1", "xpremain2", "xpremain3", "xprepre0", "xprepost0", "xprepost1",
              "xprepost2")
SUPPLY_BLOCKS = [
    netlist.SupplyBlock("vdd_clock_receivers", "clockpath", ("Xreceive8", "Xreceive4", "Xreceive2")),
    netlist.SupplyBlock("vdd_dcc_buffer", "clockpath", ("Xadjust", "Xbuffer8")),
    netlist.SupplyBlock("vdd_serializer", "serializer", ("Xfront", "Xback")),
    netlist.SupplyBlock("vdd_predrivers", "driver_core", PREDRIVERS),
    netlist.SupplyBlock("vdd_driver", "driver_core"),
    netlist.SupplyBlock("vdd_detector", "txslice", ("xdetect", "xcompare")),
]
BLOCK_SUPPLIES = [block.net for block in SUPPLY_BLOCKS]

DATA = [f"d{i}" for i in range(8)]
TAPS = [*[f"pre{i}" for i in range(3)], *[f"post{i}" for i in range(5)]]
CODES = [*TAPS, "tail0", "tail1", "tail2", "cm0", "cm1", *[f"dcc{i}" for i in range(8)], "en"]
# codes whose change moves the driver's bias, so the driver must settle after it
BIAS_CODES = [*TAPS, "tail0", "tail1", "tail2", "cm0", "cm1", "en"]
# The duty loop is idle in the lane, so the detector's controls are held low. d_cosim on
# Icarus takes at most 32 outputs, and the codes, data and the edge and write marks fill them.
LOOP = ["swap", "strobe"]
# host output vector as d_cosim lists it, most significant bit first
HOST_OUT = [*reversed(DATA), *reversed(TAPS[:3]), *reversed(TAPS[3:]), "tail2", "tail1", "tail0", "cm1", "cm0",
            *[f"dcc{i}" for i in reversed(range(8))], "en", "seen", "done"]
HOST_WIDTH = 32
HOST_IN = ["clk", "rst", "decision"]
# bits that the host sends inverted, those whose reset value is 1
INVERTED = {"tail2", "cm0", "dcc7", "en"}
# PRBS7 of the logic: bit n is bit n-7 xor bit n-6
PRBS_ORDER, PRBS_TAP = 7, 6


@dataclass
class Plan:
    post_code: int
    dcc_code: int
    pre_code: int = 0               # reset values
    tail_code: int = 4
    bits: int = 127
    reset_release: float = 1.0e-9
    bringup: float = 16e-9          # finding R9: the window never opens earlier
    expected_write: float = 12.8e-9  # the host's last write lands 11.6 ns after reset release
    expected_bias_event: float = 4.8e-9  # the FFE write, the host's first
    enable_cycle_time: float = 4e-9  # the disabling write, the host's first
    settle: float = 8e-9            # finding R18: the driver settles this long after a bias event
    # serializer and driver (0.64 ns allowed, and one UI more since the main mux follows the
    # pre mux), channel delay and pulse span (1.43 ns each, from the channel bench at tt)
    latency: float = 3.5e-9 + UI
    channel_delay: float = 1.43e-9
    pulse_span: float = 1.43e-9
    restart_latency: float = 1.7e-9  # from the host's last write to the restart at the slice pins
    restart_delay: float = 2.5e-9   # the latest that restart may reach the pins
    injected: float = 6e-12         # UI mismatch on the 8 GHz bench clock
    clock_edge: float = 12e-12
    source_ohms: float = 50.0
    # 2 ps against 1.25 ps lowered the eye by 1.2 % and the UI mismatch by 0.08 to 0.12 ps
    # at ss_hot and ff_cold, and cost 29 to 32 % less (design notes, Lane time step)
    step: float = 2e-12
    cycle_enable: bool = False      # the host clears the enable and sets it again before the restart
    # INTERFACE
    # d_change is when d changes at the slice pins after the clk2p edge, from the interface
    # budget. The host's d outputs are delayed by d_rise and d_fall on their way to the kit
    # buffers, so that they reach the pins then; with both at 0 they leave the host directly.
    d_change: float = 0.0
    d_rise: float = 0.0
    d_fall: float = 0.0
    clk2out_load: float = 0.0       # the logic's clock pin and its wire

    @property
    def stop(self):
        written = self.expected_write + (self.enable_cycle_time if self.cycle_enable else 0.0)
        # the last bias event is the POST write, or the enable that comes back with the restart
        event = written if self.cycle_enable else self.expected_bias_event
        opens = max(event + self.settle, written + self.restart_latency) + self.latency
        return max(self.bringup, opens) + (self.bits + 3) * UI


# DECK

# each of the two bridges between clk2out and the host's outputs, the clock's adc_bridge
# and d_cosim itself, takes this long
BRIDGE_DELAY = 1e-12

def clock_sources(plan, vdd):
    """Phase-aligned bench clocks behind their source resistance; clk8 carries the injected mismatch."""
    lines = []
    start = 100e-12
    edge = plan.clock_edge
    for name, period, high in [
        ("clk8", 125e-12, 62.5e-12 + plan.injected / 2),
        ("clk4", 250e-12, 125e-12),
        ("clk2", 500e-12, 250e-12),
    ]:
        width = high - edge
        low_width = period - high - edge
        lines.append(f"v{name}p {name}p_src 0 pulse(0 {vdd} {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})")
        lines.append(f"v{name}n {name}n_src 0 pulse({vdd} 0 {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})")
        lines.append(f"r{name}p {name}p_src {name}p {plan.source_ohms}")
        lines.append(f"r{name}n {name}n_src {name}n {plan.source_ohms}")
        assert low_width > 0
    return lines


def logic(plan, vdd):
    """The logic through d_cosim: reset from the bench, clk2out in, codes out through kit buffers."""
    if len(HOST_OUT) > HOST_WIDTH:
        raise spice.SimulationError(f"the host has {len(HOST_OUT)} outputs, more than d_cosim takes")
    delayed = plan.d_rise > 0 or plan.d_fall > 0
    if delayed and min(plan.d_rise, plan.d_fall) <= 0:
        raise spice.SimulationError("the logic's d delay must be positive on both edges")
    straight = [n for n in HOST_OUT if n not in INVERTED]
    inverted = [n for n in HOST_OUT if n in INVERTED]
    edge = f"t_rise={plan.clock_edge:.4e} t_fall={plan.clock_edge:.4e}"

    def source(name):
        return f"hd_{name}" if delayed and name in DATA else f"h_{name}"

    lines = [
        f"vrst rst_src 0 pwl(0 0 {plan.reset_release:.4e} 0 {plan.reset_release + 20e-12:.4e} {vdd})",
        "aclk [clk2out rst_src decision] [h_clk h_rst h_decision] tohost",
        # Any threshold band passes a slow edge through an unknown level, which Icarus
        # counts as a second edge, so the band has no width (finding R13).
        f".model tohost adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e})",
        f"ahost [{' '.join(f'h_{n}' for n in HOST_IN)}] [{' '.join(f'h_{n}' for n in HOST_OUT)}] host",
        f'.model host d_cosim simulation="ivlng" delay={BRIDGE_DELAY:.0e} sim_args=["{HOST_COPY}" '
        f'"+pre={plan.pre_code}" "+post={plan.post_code}" "+tail={plan.tail_code}" "+dcc={plan.dcc_code}" '
        f'"+cycle_enable={int(plan.cycle_enable)}"]',
        f"aout [{' '.join(source(n) for n in straight)}] [{' '.join(f'l_{n}' for n in straight)}] fromhost",
        f".model fromhost dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} {edge})",
        f"ainv [{' '.join(f'h_{n}' for n in inverted)}] [{' '.join(f'l_{n}' for n in inverted)}] fromhostinv",
        f".model fromhostinv dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} {edge})",
    ]
    lines += [f"vloop_{name} l_{name} 0 0" for name in LOOP]
    if delayed:
        # the logic's routed delay from clk2g to d, less the stand-in buffer's own
        lines.append(f".model routed d_buffer(rise_delay={plan.d_rise:.4e} fall_delay={plan.d_fall:.4e})")
        lines += [f"adelay_{name} h_{name} hd_{name} routed" for name in DATA]
    for name in DATA + CODES + LOOP:
        lines.append(f"xb_{name} 0 vddl l_{name} {name} {KIT_BUFFER}")
    if plan.clk2out_load > 0:
        lines.append(f"cclk2out_logic clk2out 0 {plan.clk2out_load:.4e}")
    return lines


def slice_pins(root=ROOT, levels_text=None):
    """The slice's ports in order, each on the lane node of its own name; vss is ground.
    They are read from levels_text where it holds the slice, else from the product netlist."""
    found = netlist.read_subckts(levels_text or "").get("txslice")
    if found is None:
        found = netlist.read_subckts(Path(root, "spice/txslice.sp").read_text())["txslice"]
    return ["0" if port == "vss" else port for port in found.ports]


def block_sources(pins, vdd, analysis):
    """A source at the supply for every block supply among the slice's pins. The supply ramp
    sweeps the vdd source alone, so there each block net follows vdd through 0 V instead."""
    if analysis == "ramp":
        return [f"{net} {net} vdd 0" for net in BLOCK_SUPPLIES if net in pins]
    return [f"{net} {net} 0 {vdd}" for net in BLOCK_SUPPLIES if net in pins]


def held(node):
    """Nodes that only a logic bridge reads or drives: the reset source and the host's
    outputs. They take no nodeset, as KLU has no matrix entry on which to hold them."""
    return node == "rst_src" or node.startswith("l_")


def deck(plan, header, cells_text, levels_text, parts_text, vdd, analysis="tran", guess=None, start=None,
         pins=None):
    """The whole lane deck. analysis "op" prints every node of the operating point to
    start.txt, on the default solver, since KLU can't hold a nodeset on a node without its
    own matrix entry; guess, a map of node voltages, is given to it as nodesets, and the
    comparator's latch always is. start, the corner's own operating point, is given to the
    transient as nodesets too, so that its own operating point is Newton from that solution
    and every node, the devices' inner nodes among them, begins where the corner holds it."""
    pins = slice_pins(levels_text=levels_text) if pins is None else pins
    saved = ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "v(clk8p_src)", "v(clk2p)", "v(clk2out)", "v(l_done)",
             "v(l_seen)", *[f"v({n})" for n in DATA + CODES], "i(vdd)",
             *[f"i({net})" for net in BLOCK_SUPPLIES if net in pins]]
    body = [
        "* durbridge lane: logic, slice, channel and bench receiver",
        f".include {header}",
        cells_text,
        levels_text,
        parts_text,
        f"vdd vdd 0 {vdd}",
        *block_sources(pins, vdd, analysis),
        f"vddl vddl 0 {vdd}",
        "iref 0 iref 50u",
        "riref iref 0 1meg",
        *clock_sources(plan, vdd),
        *logic(plan, vdd),
        *([] if "decision" in pins else ["vdecision decision 0 0"]),
        f"xslice {' '.join(pins)} txslice",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        *([detector.nodesets("xslice.xdetect", "xslice.xcompare", vdd,
                             outputs=("xslice.detectp", "xslice.detectn"))]
          if analysis == "op" and not guess and "decision" in pins else []),
        *[f".nodeset v({node})={value:.6g}" for node, value in (guess or {}).items() if not held(node)],
        *[f".nodeset v({node})={value:.6g}" for node, value in (start or {}).items() if not held(node)],
        # vntol and abstol at 10 uV and 100 pA cut the Newton iterations by 5 % and moved
        # the pad waveform by at most 0.32 mV over 6 ns at tt.
        f".options num_threads=1{'' if analysis in ('op', 'ramp') else ' klu'} reltol=3e-3 vntol=1e-5 abstol=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *([FROM_NODESETS if guess else WARM_START, "op", "print all > start.txt"] if analysis == "op" else [
            WARM_START, f"dc {supply_ramp(vdd)}", "set filetype=ascii", "write ramp.raw"]
          if analysis == "ramp" else [
            # only the written vectors are kept, not every node at every step
            *([FROM_NODESETS] if start else []),
            f"save {' '.join(saved)}",
            f"tran {plan.step:.3e} {plan.stop:.4e} 0 {plan.step:.3e}",
            f"wrdata lane.dat {' '.join(saved)}"]),
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def slice_netlist(cells_path, root=ROOT, blocks=None, seed=None):
    """The cells with their arrays merged, and the levels with parallel units merged. With
    blocks, each block is split onto its own supply net before the merge. With a seed, every
    device of the driver's cells takes its own threshold offset, drawn as the swing and cm
    benches draw that seed, and those cells stay unmerged."""
    cells_text = Path(cells_path).read_text()
    own = netlist.read_subckts(cells_text)
    leaves = [n for n, s in own.items() if all(line.split()[0][0].upper() in "NRC" for line in s.lines)]
    levels = "\n".join(Path(root, level).read_text() for level in LEVELS)
    if blocks:
        levels = netlist.split_supply(levels, blocks)
    drawn = set()
    if seed is not None:
        # driver_decks builds on this module, so it is imported where it is needed
        from durbridge import driver_decks
        drawn = driver_cells(Path(root, DRIVER_LEVEL).read_text(), set(leaves))
        cells_text, levels, _ = driver_decks.drawn_netlist(cells_text, levels, driver_decks.SIGMA, seed, drawn)
    merged_cells = [netlist.merge_devices(own[name]) for name in leaves if name not in drawn]
    kept = without(cells_text, set(leaves) - drawn)
    merged_levels, scaled = netlist.merge_parallel(levels, own, (MERGEABLE & set(own)) - drawn)
    return "\n".join([kept, *merged_cells, scaled]), merged_levels


def driver_cells(driver_text, leaves, top="driver"):
    """The leaf cells that the driver's levels instantiate, below top."""
    subckts = netlist.read_subckts(driver_text)
    found, todo = set(), [top]
    while todo:
        for line in subckts[todo.pop()].lines:
            words = line.split()
            if words[0][0] in "xX":
                cell = [w for w in words[1:] if "=" not in w][-1]
                if cell in leaves:
                    found.add(cell)
                elif cell in subckts:
                    todo.append(cell)
                else:
                    raise ValueError(f"{cell} is neither a leaf cell nor a level of the driver")
    return found


def without(text, names):
    """text less the named subcircuits."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(out)


# ANALYSIS

@dataclass
class Result:
    figures: dict
    eye: measure.Eye
    rx: tuple
    sent: np.ndarray      # bits sent up to the last compared one
    first: int            # index in sent of the first compared bit
    pad: tuple = None     # (t, txp - txn, clk8p_src rises, start, stop) of the UI mismatch window


def last_change(data, names, vdd):
    """Time of the last crossing of vdd/2 on any of the named pins, or None."""
    t = data["time"]
    times = [edges.max() for edges in (measure.crossings(t, data[f"v({n})"], vdd / 2) for n in names)
             if edges.size]
    return max(times) if times else None


def host_done(data, vdd):
    done = measure.crossings(data["time"], data["v(l_done)"], vdd / 2, "rise")
    if done.size == 0:
        raise measure.MeasureError("the host never finished its writes")
    return float(done.max())


def stream_breaks(bits, order=PRBS_ORDER, tap=PRBS_TAP):
    """Indices of the bits that break the recurrence b[n] = b[n-order] xor b[n-tap]."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size <= order:
        raise measure.MeasureError("too few bits to check the pattern")
    wrong = bits[order:] ^ bits[:-order] ^ bits[order - tap:bits.size - tap]
    return np.nonzero(wrong)[0] + order


def change_times(t, pins, edges, threshold, after=0.0):
    """Every crossing of the pins after the given time, measured from the latest clk2p
    rising edge before it, s."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise measure.MeasureError("clk2p has no rising edge")
    found = [np.array([])]
    for pin in pins:
        times = measure.crossings(t, pin, threshold)
        times = times[(times > after) & (times > edges[0])]
        found.append(times - edges[np.searchsorted(edges, times) - 1])
    found = np.concatenate(found)
    if found.size == 0:
        raise measure.MeasureError("d never changed after a clk2p edge")
    return found


def edge_counts(data, vdd):
    """clk2out rises against the clk2g edges that the logic took (its seen output toggles on
    each), counted up to half a clk2 period after the last full period."""
    t = data["time"]
    rises = measure.crossings(t, data["v(clk2out)"], vdd / 2, "rise")
    toggles = measure.crossings(t, data["v(l_seen)"], vdd / 2)
    if rises.size < 2:
        raise measure.MeasureError("clk2out has fewer than two rising edges")
    until = rises[-1] - 0.5 * float(np.median(np.diff(rises)))
    return int(np.count_nonzero(rises < until)), int(np.count_nonzero(toggles < until))


# The common mode is averaged over 16 UI at either end of the period, two clk2 periods, so
# that what repeats with the clocks cancels as the pattern does.
DRIFT_SPAN = 16 * UI


def span_mean(t, v, start, length):
    """Mean of the piecewise-linear v(t) over [start, start + length]."""
    grid = np.linspace(start, start + length, int(round(length / 0.25e-12)) + 1)
    return float(np.mean(np.interp(grid, t, v)))


def common_mode(data, start, stop):
    """Pad common mode over [start, stop], which spans one period of the pattern:
    peak-to-peak, drift, mean and drift over the period. The drift is the change across the
    window of the line fitted through it, which also takes in the part of the pattern's own
    wander that leans one way within the period. The drift over the period is the change of
    the 16-UI mean from the start of the window to the start of the next period, where the
    pattern repeats, so that its wander cancels; it needs 16 UI after the window."""
    t = data["time"]
    cm = (data["v(txp)"] + data["v(txn)"]) / 2
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise measure.MeasureError("the common-mode window holds too few points")
    if start < t[0]:
        raise measure.MeasureError("the common-mode window opens before the run")
    if stop + DRIFT_SPAN > t[-1]:
        raise measure.MeasureError(
            f"the common-mode drift needs {DRIFT_SPAN / UI:.0f} UI after the window, which ends "
            f"{(t[-1] - stop) / UI:.1f} UI before the run")
    period = stop - start
    over_period = span_mean(t, cm, start + period, DRIFT_SPAN) - span_mean(t, cm, start, DRIFT_SPAN)
    return (float(np.ptp(cm[inside])), line_drift(t, cm, start, stop), float(np.mean(cm[inside])),
            abs(over_period))


def ac_common_mode(data, start, stop):
    """Peak to peak and rms of the pad common mode over [start, stop] about the straight line
    fitted through it, so that neither its level nor its drift counts. Both the line and the
    rms are taken on an even grid, since the solver's points bunch at the edges."""
    t = data["time"]
    cm = (data["v(txp)"] + data["v(txn)"]) / 2
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise measure.MeasureError("the common-mode window holds too few points")
    grid = np.linspace(start, stop, int(round((stop - start) / 0.25e-12)) + 1)
    even = np.interp(grid, t, cm)
    slope, offset = np.polyfit(grid - start, even, 1)
    around = even - (offset + slope * (grid - start))
    return float(np.ptp(around)), float(np.sqrt(np.mean(around ** 2)))


def line_drift(t, v, start, stop):
    """The change across [start, stop] of the straight line fitted through v there."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise measure.MeasureError("the window holds too few points for a line")
    slope = np.polyfit(t[inside] - start, v[inside], 1)[0]
    return float(abs(slope) * (stop - start))


def analyse(data, plan, vdd, cpu_seconds):
    t = data["time"]
    done = host_done(data, vdd)
    written = max(done, last_change(data, CODES, vdd) or 0.0)
    bias_event = last_change(data, BIAS_CODES, vdd)

    # SENT BITS, START OF DATA AND RESTART
    # Each word is read at the clk2p rise where the first stage takes it, the one after the
    # word's change, so the window does not move with where in the budget d changes.
    edges = measure.crossings(t, data["v(clk2p)"], vdd / 2, "rise")
    strobes = edges[(edges > plan.reset_release) & (edges < t[-1] - 1e-12)]
    sent = measure.sent_bits(t, [data[f"v({n})"] for n in DATA], strobes, vdd / 2)
    sent_times = (strobes[:, None] + UI * np.arange(8)[None, :]).reshape(-1)
    breaks = stream_breaks(sent)
    moving = np.nonzero(sent)[0]
    if moving.size == 0:
        raise measure.MeasureError("no data left the logic")
    data_start = float(sent_times[moving[0]])
    # A restart breaks the recurrence at most PRBS_ORDER times, from the first restarted bit.
    after = breaks[sent_times[breaks] > done]
    if after.size:
        restart = float(sent_times[after[0]])
        if restart > done + plan.restart_delay:
            raise measure.MeasureError(
                f"the pattern at the slice pins breaks at {restart * 1e9:.2f} ns, "
                f"{(restart - done) * 1e9:.2f} ns after the last write")
        late = after[after >= after[0] + PRBS_ORDER]
    else:
        restart, late = done, after
    if late.size:
        raise measure.MeasureError(
            f"the pattern at the slice pins breaks {late.size} times after the restart, "
            f"first at {sent_times[late[0]] * 1e9:.2f} ns")

    # WINDOW
    events = [data_start] + ([bias_event] if bias_event is not None else [])
    settled = max(events) + plan.settle
    start = max(plan.bringup, max(settled, restart, written) + plan.latency)
    if start + (plan.bits + 1) * UI > t[-1]:
        raise measure.MeasureError(
            f"the window opens at {start * 1e9:.2f} ns and leaves fewer than {plan.bits} bits")

    changes = change_times(t, [data[f"v({n})"] for n in DATA], edges, vdd / 2, plan.reset_release)
    rises, seen = edge_counts(data, vdd)
    if rises != seen:
        raise measure.MeasureError(f"the logic took {seen} clk2g edges for {rises} clk2out rises")

    rx = data["v(rxp)"] - data["v(rxn)"]
    eye = measure.eye_scan(t, rx, start, UI, plan.bits, sent, sent_times=sent_times)
    best = eye.best
    latency = start + best.phase - sent_times[best.shift]
    if sent_times[best.shift] - plan.pulse_span < max(restart, written):
        raise measure.MeasureError("the pulse span of the first compared bit reaches back before the restart")

    tx = data["v(txp)"] - data["v(txn)"]
    pad_start = start - plan.channel_delay
    pad_stop = start + plan.bits * UI - plan.channel_delay
    mismatch = measure.ui_mismatch(t, tx, UI, pad_start, pad_stop)
    if "v(clk8p_src)" not in data:
        raise measure.MeasureError("v(clk8p_src) was not written")
    clock = data["v(clk8p_src)"]
    injected = measure.duty_mismatch(t, clock, vdd / 2, start=plan.reset_release)
    clock_rises = measure.crossings(t, clock, vdd / 2, "rise")
    energy = block_energy(data, vdd, start, t[-1])
    cm_pp, cm_drift, cm_mean, cm_period = common_mode(data, pad_start, pad_stop)
    cm_ac_pp, cm_ac_rms = ac_common_mode(data, pad_start, pad_stop)

    figures = {
        "prbs_errors": best.errors,
        "prbs_bits": best.bits,
        "eye_height_mv": best.height * 1e3,
        "eye_width_ui": eye.width,
        "ui_mismatch_ps": mismatch * 1e12,
        "injected_ui_mismatch_ps": injected * 1e12,
        **energy,
        "cm_drift_mv": cm_drift * 1e3,
        "cm_period_drift_mv": cm_period * 1e3,
        "cm_pp_mv": cm_pp * 1e3,
        "cm_mean_mv": cm_mean * 1e3,
        "cm_ac_pp_mv": cm_ac_pp * 1e3,
        "cm_ac_rms_mv": cm_ac_rms * 1e3,
        "clk2out_rises": rises,
        "clk2g_edges_taken": seen,
        "stream_breaks": int(late.size),
        "data_start_ns": data_start * 1e9,
        "last_bias_event_ns": (bias_event or 0.0) * 1e9,
        "restart_ns": restart * 1e9,
        "last_write_ns": written * 1e9,
        "window_start_ns": start * 1e9,
        "latency_ns": latency * 1e9,
        "sample_phase_ps": best.phase * 1e12,
        "pre_code": plan.pre_code,
        "post_code": plan.post_code,
        "tail_code": plan.tail_code,
        "dcc_code": plan.dcc_code,
        "cpu_s_per_ui": cpu_seconds / (t[-1] / UI),
        "d_target_ps": plan.d_change * 1e12,
        "d_rise_delay_ps": plan.d_rise * 1e12,
        "d_fall_delay_ps": plan.d_fall * 1e12,
        "d_change_min_ps": changes.min() * 1e12,
        "d_change_max_ps": changes.max() * 1e12,
    }
    if plan.cycle_enable:
        figures.update(enable_cycle(data, vdd))
    return Result(figures, eye, (t, rx), sent[:best.shift + plan.bits], best.shift,
                  (t, tx, clock_rises, pad_start, pad_stop))


def block_energy(data, vdd, start, stop, blocks=BLOCK_SUPPLIES):
    """Energy per bit of each block supply over [start, stop], the slice's own vdd pin as the
    unassigned part, their total and how far the blocks' sum lies from it, in pJ/bit and %."""
    missing = [f"i({net})" for net in ["vdd", *blocks] if f"i({net})" not in data]
    if missing:
        raise measure.MeasureError(f"the run holds no {', '.join(missing)}")

    def pj_per_bit(net):
        return measure.supply_energy_per_bit(data["time"], -data[f"i({net})"], vdd, start, stop, BIT_RATE) * 1e12

    figures = {}
    for net in blocks:
        energy = pj_per_bit(net)
        if energy <= 0:
            raise measure.MeasureError(f"{net} delivers no charge in the window")
        figures[f"energy_{net.removeprefix('vdd_')}_pj_per_bit"] = energy
    block_sum = sum(figures.values())
    unassigned = pj_per_bit("vdd")
    total = block_sum + unassigned
    if total <= 0:
        raise measure.MeasureError("the supplies deliver no charge in the window")
    figures["energy_unassigned_pj_per_bit"] = unassigned
    figures["energy_pj_per_bit"] = total
    figures["energy_block_sum_error_pct"] = 100 * abs(block_sum - total) / total
    return figures


def enable_cycle(data, vdd):
    """While the enable is low: edges of clk2out, which the logic runs on, and the pad swing."""
    t = data["time"]
    falls = measure.crossings(t, data["v(en)"], vdd / 2, "fall")
    rises = measure.crossings(t, data["v(en)"], vdd / 2, "rise")
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise measure.MeasureError("the enable did not fall once and rise once after it")
    off, on = falls[0], rises[0]
    edges = measure.crossings(t, data["v(clk2out)"], vdd / 2, "rise")
    quiet = (t > off + 1e-9) & (t < on)
    if not quiet.any():
        raise measure.MeasureError("the enable was low for less than 1 ns")
    tx = data["v(txp)"] - data["v(txn)"]
    return {
        "disable_ns": off * 1e9,
        "enable_ns": on * 1e9,
        "clk2out_edges_disabled": int(np.count_nonzero((edges > off) & (edges < on))),
        "swing_disabled_mv": float(np.ptp(tx[quiet]) * 1e3),
    }


def channel_loss(folder, header):
    """Differential loss at 8 GHz of the channel file that the lane includes (finding R6)."""
    from durbridge import channel

    text = "\n".join([
        "* channel loss at 8 GHz",
        f".include {header}",
        f".include {ROOT / PARTS[0]}",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        "rp sp inp 50",
        "rn sn inn 50",
        "xchannel inp inn outp outn channel",
        "rop outp 0 50",
        "ron outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 3 7.9g 8.1g",
        "let far = v(outp) - v(outn)",
        "wrdata channel_check.dat real(far) imag(far)",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"
    path = Path(folder) / "channel_check.sp"
    path.write_text(text)
    spice.run(path, folder)
    table = spice.read_table(Path(folder) / "channel_check.dat", ["real(far)", "imag(far)"], "frequency")
    far = table["real(far)"] + 1j * table["imag(far)"]
    return channel.loss_db(table["frequency"], channel.through(far, 1.0), 8e9)


WARM = 25.0
# Gmin stepping never converged on the slice and cost minutes, and source stepping alone
# failed at ss_cold, so the 25 C solution is reached by source stepping and the corner's by
# Newton from it (0.4 s at ss_cold). A zero optran time leaves out the pseudo-transient,
# which took up to 175 s to fail and, where it converged, left the hold caps of the bias
# lines far from their DC levels.
WARM_START = "optran 0 0 1 0 0 0"
FROM_NODESETS = "optran 1 0 1 0 0 0"
PSEUDO_TRANSIENT = "Transient op started"


def warm_header(header_text):
    """The corner's header at 25 C: same models, supply and passives."""
    lines = header_text.splitlines()
    temps = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(temps) != 1:
        raise spice.SimulationError(f"the header holds {len(temps)} .temp lines, not one")
    lines[temps[0]] = f".temp {WARM:g}"
    return "\n".join(lines) + "\n"


# The pad term's operating points, and those of the driver decks that hold the serializer,
# run on the default solver with 200 Newton iterations a source step. Near 0.09 V of a
# stepped supply, where the whole slice is in weak inversion, KLU found the matrix singular
# at latch keepers and kit buffers and went to NaN, and the default solver needed more than
# ngspice's 50 iterations a step in a predriver's early/late pair.
LATCH_OP_OPTIONS = "itl2=200"
RAMP_STEPS = 40


def supply_ramp(vdd):
    """A dc sweep of the vdd source from 0 V up to the supply in 40 steps. Its first point has
    the bias off and solves by source stepping, and each later one starts from the one before
    with the inputs held at their levels."""
    return f"vdd 0 {vdd:.10g} {vdd / RAMP_STEPS:.10g}"


def ramp_top(path, folder, vdd):
    """Run the supply-ramp deck at path, which writes ramp.raw in folder; returns the node
    voltages at its top with the comparator's latch decided, and the CPU seconds."""
    raw = Path(folder) / "ramp.raw"
    raw.unlink(missing_ok=True)
    log, seconds = spice.run(path, folder)
    refuse_pseudo_transient(log, path)
    solution = spice.read_raw_last(raw)
    raw.unlink()
    return decided(solution, vdd), seconds


def decided(solution, vdd):
    """solution with the comparator's latch decided low where it holds the latch's nodes.

    Source stepping passes the nodesets only at its first step, and it left the SR latch at
    its metastable point (q and qb equal, at 0.33 to 0.37 V) at every corner and code tried,
    from which Newton at the corner does not move it.
    """
    levels = detector.comparator_levels("xslice.xcompare", vdd)
    return {**solution, **{node: value for node, value in levels.items() if node in solution}}


def refuse_pseudo_transient(log, deck_path):
    if PSEUDO_TRANSIENT in log:
        raise spice.SimulationError(f"{Path(deck_path).name}: the operating point came from the pseudo-transient")


def simulate(plan, header, cells_text, levels_text, parts, vdd, folder):
    """Run the lane in folder from the corner's own operating point (finding R20). The
    corner's header at 25 C is solved by source stepping, its node voltages are the nodesets
    from which Newton starts at the corner, and the transient starts from that solution; a
    lane whose operating point fails, fails. Returns the CPU seconds of every run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / HOST, folder / HOST_COPY)

    def solve(head, name, guess=None):
        path = folder / f"{name}.sp"
        path.write_text(deck(plan, head, cells_text, levels_text, parts, vdd, analysis="op", guess=guess))
        log, seconds = spice.run(path, folder)
        refuse_pseudo_transient(log, path)
        return spice.read_operating_point(folder / "start.txt"), seconds

    progress.say("lane operating point")
    warm_path = folder / "header_warm.spice"
    warm_path.write_text(warm_header(Path(header).read_text()))
    try:
        guess, warm_cpu = solve(warm_path, "lane_op25")
    except spice.SimulationError as error:
        # Source stepping at 25 C failed at ff_cold with the final cells; the supply is then
        # ramped at 25 C with every input at its level, and Newton starts from the top.
        (folder / "lane_op25.sp").rename(folder / "lane_op25_stepped.sp")
        path = folder / "lane_ramp25.sp"
        path.write_text(deck(plan, warm_path, cells_text, levels_text, parts, vdd, analysis="ramp"))
        ramped, ramp_cpu = ramp_top(path, folder, vdd)
        guess, warm_cpu = solve(warm_path, "lane_op25", ramped)
        warm_cpu += ramp_cpu + getattr(error, "cpu", 0.0)
    start, cpu = solve(header, "lane_op", decided(guess, vdd))
    path = folder / "lane.sp"
    path.write_text(deck(plan, header, cells_text, levels_text, parts, vdd, start=start))
    log, seconds = spice.run(path, folder, watch="lane transient")
    refuse_pseudo_transient(log, path)
    return warm_cpu + cpu + seconds


def environment():
    """The corner's header, cell netlist, run folder and supply that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    return header, cells, folder, vdd


def stand_in_deck(header, cells_text, vdd, edge):
    """The kit buffer that stands in for the logic's output stage, driving a first-stage
    latch mux input and its wire, from a ramp as the host's bridge makes it."""
    return "\n".join([
        "* stand-in buffer delay",
        f".include {header}",
        cells_text,
        f"vdd vdd 0 {vdd}",
        f"vin l_d 0 pwl(0 0 {STAND_IN_RISE:.4e} 0 {STAND_IN_RISE + edge:.4e} {vdd} "
        f"{STAND_IN_FALL:.4e} {vdd} {STAND_IN_FALL + edge:.4e} 0)",
        f"xb 0 vdd l_d d {KIT_BUFFER}",
        "xload d 0 vdd 0 q vdd 0 latch_mux",
        "cw d 0 {0.15f*cfac*wfac}",
        ".options num_threads=1",
        ".control",
        f"tran 0.25p {STAND_IN_FALL + 300e-12:.4e}",
        f"meas tran rise_delay trig at={STAND_IN_RISE:.4e} targ v(d) val={vdd / 2:.6g} rise=1",
        f"meas tran fall_delay trig at={STAND_IN_FALL:.4e} targ v(d) val={vdd / 2:.6g} fall=1",
        "print rise_delay fall_delay",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


STAND_IN_RISE = 200e-12
STAND_IN_FALL = 700e-12


def stand_in_delay(header, cells_text, vdd, folder, edge):
    """Rise and fall delays of the stand-in buffer from the start of the bridge's ramp, s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.sp"
    path.write_text(stand_in_deck(header, cells_text, vdd, edge))
    log, _ = spice.run(path, folder)
    return read_stand_in(log)


def read_stand_in(log):
    """The rise and fall delays that the stand-in deck printed, s."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("rise_delay", "fall_delay") and words[1] == "=":
            found[words[0]] = float(words[2])
    if set(found) != {"rise_delay", "fall_delay"} or not all(0 < v < 200e-12 for v in found.values()):
        raise measure.MeasureError(f"the stand-in buffer's delays were not measured: {found}")
    return found["rise_delay"], found["fall_delay"]


def at_budget(plan, budget, process, rise, fall):
    """plan with d at the interface budget's edge for the process: the arrival from clk2out
    less the two bridges and the stand-in buffer's own delay on each edge."""
    change, clkrx = interface.lane_change(budget, process)
    arrival = change - clkrx - 2 * BRIDGE_DELAY
    return replace(plan, d_change=change, d_rise=arrival - rise, d_fall=arrival - fall,
                   clk2out_load=budget["clk2out_load"])


def run(plan, header, cells, folder, vdd, process=None):
    """The whole lane at the corner, analysed; raises SimulationError or MeasureError. With
    a process (tt, ss, ff), d reaches the slice pins at the interface budget's edge for it."""
    for needed in [HOST, *PARTS, *LEVELS]:
        if not (ROOT / needed).is_file():
            raise spice.SimulationError(f"missing {needed}; run make first")
    seed = None if DRIVER_SEED is None else int(DRIVER_SEED)
    cells_text, levels_text = slice_netlist(cells, blocks=SUPPLY_BLOCKS, seed=seed)
    parts = "\n".join(f".include {ROOT / p}" for p in PARTS)
    stand_in = {}
    if process is not None:
        progress.say("stand-in buffer delay")
        rise, fall = stand_in_delay(header, cells_text, vdd, Path(folder) / "stand_in", plan.clock_edge)
        plan = at_budget(plan, interface.read(), process, rise, fall)
        stand_in = {"stand_in_rise_ps": rise * 1e12, "stand_in_fall_ps": fall * 1e12}
    cpu = simulate(plan, header, cells_text, levels_text, parts, vdd, folder)
    data = spice.read_table(Path(folder) / "lane.dat", [])
    result = analyse(data, plan, vdd, cpu)
    result.figures.update(stand_in)
    if seed is not None:
        result.figures["driver_mismatch_seed"] = seed
    result.figures["channel_loss_8ghz_db"] = channel_loss(folder, header)
    np.savez_compressed(Path(folder) / "eye.npz", t=result.rx[0], v=result.rx[1],
                        start=result.figures["window_start_ns"] * 1e-9,
                        phase=result.eye.best.phase, bits=plan.bits)
    return result


def main(plan):
    header, cells, folder, vdd = environment()
    try:
        result = run(plan, header, cells, folder, vdd)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return result
