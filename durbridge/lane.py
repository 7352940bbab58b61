import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BIT_RATE = 16e9

LEVELS = ["spice/clockpath.sp", "spice/serializer.sp", "spice/driver.sp", "spice/txslice.sp"]
PARTS = ["build/bench/channel.sp", "bench/parts/receiver.sp"]
HOST = "build/rtl/lane_logic.vvp"
KIT_BUFFER = "HB1xp67_ASAP7_75t_L"
MERGEABLE = {"bridge_unit", "predriver"}

DATA = [f"d{i}" for i in range(8)]
CODES = ["post0", "post1", "post2", "post3", "tail0", "tail1", "tail2", "cm0", "cm1",
         *[f"dcc{i}" for i in range(8)], "en"]
# host output vector as d_cosim lists it, most significant bit first
HOST_OUT = [*reversed(DATA), "post3", "post2", "post1", "post0", "tail2", "tail1", "tail0", "cm1", "cm0",
            *[f"dcc{i}" for i in reversed(range(8))], "en", "done", "wclk"]
# bits that the host sends inverted, those whose reset value is 1
INVERTED = {"tail2", "cm0", "dcc7", "en"}


@dataclass
class Plan:
    post_code: int
    dcc_code: int
    bits: int = 127
    reset_release: float = 1.0e-9
    bringup: float = 16e-9          # finding R9: the window never opens earlier
    expected_write: float = 12.8e-9  # the host's last write lands 11.6 ns after reset release
    enable_cycle_time: float = 8e-9  # the disabling write and two wclk cycles
    # serializer and driver (0.64 ns allowed), channel delay and pulse span (1.43 ns each,
    # from the channel bench at tt)
    latency: float = 3.5e-9
    pulse_span: float = 1.43e-9
    injected: float = 6e-12         # UI mismatch on the 8 GHz bench clock
    clock_edge: float = 12e-12
    source_ohms: float = 50.0
    step: float = 1.25e-12         # 1 ps moved the tt eye by 0.4 % and cost 15 % more
    cycle_enable: bool = False      # the host clears the enable and sets it again before the restart

    @property
    def stop(self):
        written = self.expected_write + (self.enable_cycle_time if self.cycle_enable else 0.0)
        return max(self.bringup, written + self.latency) + (self.bits + 3) * UI


# DECK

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
    straight = [n for n in HOST_OUT if n not in INVERTED]
    inverted = [n for n in HOST_OUT if n in INVERTED]
    edge = f"t_rise={plan.clock_edge:.4e} t_fall={plan.clock_edge:.4e}"
    lines = [
        f"vrst rst_src 0 pwl(0 0 {plan.reset_release:.4e} 0 {plan.reset_release + 20e-12:.4e} {vdd})",
        "aclk [clk2out rst_src] [h_clk h_rst] tohost",
        # a wide threshold band would pass each slow edge through an unknown level, which
        # Icarus counts as a second edge
        f".model tohost adc_bridge(in_low={vdd / 2 - 0.002:.4f} in_high={vdd / 2 + 0.002:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f"ahost [h_clk h_rst] [{' '.join(f'h_{n}' for n in HOST_OUT)}] host",
        f'.model host d_cosim simulation="ivlng" delay=1e-12 sim_args=["{ROOT / HOST}" '
        f'"+post={plan.post_code}" "+dcc={plan.dcc_code}" "+cycle_enable={int(plan.cycle_enable)}"]',
        f"aout [{' '.join(f'h_{n}' for n in straight)}] [{' '.join(f'l_{n}' for n in straight)}] fromhost",
        f".model fromhost dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} {edge})",
        f"ainv [{' '.join(f'h_{n}' for n in inverted)}] [{' '.join(f'l_{n}' for n in inverted)}] fromhostinv",
        f".model fromhostinv dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} {edge})",
    ]
    for name in DATA + CODES:
        lines.append(f"xb_{name} 0 vddl l_{name} {name} {KIT_BUFFER}")
    return lines


def held(node):
    """Nodes that only a logic bridge reads or drives: the reset source and the host's
    outputs. They take no .ic, as KLU has no matrix entry on which to hold them. The
    supplies and clock sources do take one, or every cap to them would start uncharged."""
    return node == "rst_src" or node.startswith("l_")


def deck(plan, header, cells_text, levels_text, parts_text, vdd, analysis="tran", start=None):
    """The whole lane deck. analysis "op" prints every node of the operating point to
    start.txt; start, a map of node voltages, makes the transient begin from them (uic)."""
    pins = " ".join(["clk8p", "clk8n", "clk4p", "clk4n", "clk2p", "clk2n", "iref", *DATA, *CODES,
                     "clk2out", "txp", "txn", "vdd", "0"])
    saved = ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "v(clk8p_src)", "v(clk2p)", "v(clk2out)", "v(l_done)",
             *[f"v({n})" for n in DATA + CODES], "i(vdd)"]
    body = [
        "* durbridge lane: logic, slice, channel and bench receiver",
        f".include {header}",
        cells_text,
        levels_text,
        parts_text,
        f"vdd vdd 0 {vdd}",
        f"vddl vddl 0 {vdd}",
        "iref 0 iref 50u",
        "riref iref 0 1meg",
        *clock_sources(plan, vdd),
        *logic(plan, vdd),
        f"xslice {pins} txslice",
        "xchannel txp txn rxp rxn channel",
        "xreceiver rxp rxn rxload",
        *[f".ic v({node})={value:.6g}" for node, value in (start or {}).items() if not held(node)],
        # vntol and abstol at 10 uV and 100 pA cut the Newton iterations by 5 % and moved
        # the pad waveform by at most 0.32 mV over 6 ns at tt.
        ".options num_threads=1 klu reltol=3e-3 vntol=1e-5 abstol=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(["op", "print all > start.txt"] if analysis == "op" else [
            # only the written vectors are kept, not every node at every step
            f"save {' '.join(saved)}",
            f"tran {plan.step:.3e} {plan.stop:.4e} 0 {plan.step:.3e}{' uic' if start else ''}",
            f"wrdata lane.dat {' '.join(saved)}"]),
        "rusage all",
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def slice_netlist(cells_path, root=ROOT):
    """The cells with their arrays merged, and the levels with parallel units merged."""
    cells_text = Path(cells_path).read_text()
    own = netlist.read_subckts(cells_text)
    merged_cells = []
    for name, sub in own.items():
        if all(line.split()[0][0].upper() in "NRC" for line in sub.lines):
            merged_cells.append(netlist.merge_devices(sub))
    kept = _without(cells_text, {n for n, s in own.items()
                                 if all(line.split()[0][0].upper() in "NRC" for line in s.lines)})
    levels = "\n".join(Path(root, level).read_text() for level in LEVELS)
    merged_levels, scaled = netlist.merge_parallel(levels, own, MERGEABLE & set(own))
    return "\n".join([kept, *merged_cells, scaled]), merged_levels


def _without(text, names):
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


def last_write(data, vdd):
    """Time of the last change on any code pin, or of the host's done, whichever is later."""
    t = data["time"]
    times = []
    for name in CODES:
        edges = measure.crossings(t, data[f"v({name})"], vdd / 2)
        if edges.size:
            times.append(edges.max())
    done = measure.crossings(t, data["v(l_done)"], vdd / 2, "rise")
    if done.size == 0:
        raise measure.MeasureError("the host never finished its writes")
    times.append(done.max())
    return max(times)


def analyse(data, plan, vdd, cpu_seconds):
    t = data["time"]
    written = last_write(data, vdd)
    start = max(plan.bringup, written + plan.latency)
    if start + (plan.bits + 1) * UI > t[-1]:
        raise measure.MeasureError(
            f"the window opens at {start * 1e9:.2f} ns and leaves fewer than {plan.bits} bits")

    strobes = measure.crossings(t, data["v(clk2p)"], vdd / 2, "fall")
    strobes = strobes[(strobes > plan.reset_release) & (strobes < t[-1] - 1e-12)]
    sent = measure.sent_bits(t, [data[f"v({n})"] for n in DATA], strobes, vdd / 2)
    sent_times = (strobes[:, None] + UI * np.arange(8)[None, :]).reshape(-1)

    rx = data["v(rxp)"] - data["v(rxn)"]
    eye = measure.eye_scan(t, rx, start, UI, plan.bits, sent, sent_times=sent_times)
    best = eye.best
    latency = start + best.phase - sent_times[best.shift]
    if start + best.phase - latency - plan.pulse_span < written:
        raise measure.MeasureError("the window opened before the last write reached the receiver")

    tx = data["v(txp)"] - data["v(txn)"]
    launch = written + latency - plan.latency
    mismatch = measure.ui_mismatch(t, tx, UI, max(launch, start - plan.latency), t[-1] - 2 * UI)
    injected = measure.duty_mismatch(t, data["v(clk8p_src)"], vdd / 2, start=plan.reset_release)
    energy = measure.energy_per_bit(t, -data["i(vdd)"], vdd, start, t[-1], BIT_RATE)

    figures = {
        "prbs_errors": best.errors,
        "prbs_bits": best.bits,
        "eye_height_mv": best.height * 1e3,
        "eye_width_ui": eye.width,
        "ui_mismatch_ps": mismatch * 1e12,
        "injected_ui_mismatch_ps": injected * 1e12,
        "energy_pj_per_bit": energy * 1e12,
        "last_write_ns": written * 1e9,
        "window_start_ns": start * 1e9,
        "latency_ns": latency * 1e9,
        "sample_phase_ps": best.phase * 1e12,
        "post_code": plan.post_code,
        "dcc_code": plan.dcc_code,
        "cpu_s_per_ui": cpu_seconds / (t[-1] / UI),
    }
    if plan.cycle_enable:
        figures.update(enable_cycle(data, vdd))
    return Result(figures, eye, (t, rx))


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


OP_FAILED = "The operating point could not be simulated successfully"
WARM = 25.0


def warm_header(header_text):
    """The corner's header at 25 C: same models, supply and passives."""
    lines = header_text.splitlines()
    temps = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(temps) != 1:
        raise spice.SimulationError(f"the header holds {len(temps)} .temp lines, not one")
    lines[temps[0]] = f".temp {WARM:g}"
    return "\n".join(lines) + "\n"


def simulate(plan, header, cells_text, levels_text, parts, vdd, folder):
    """Run the lane deck in folder. Where the corner's operating point does not converge,
    solve it at 25 C and start the transient from those node voltages; the bring-up
    settles them to the corner before the window. Returns the CPU seconds of every run
    and 1 where the warm start was taken, else 0."""
    folder = Path(folder)
    path = folder / "lane.sp"
    path.write_text(deck(plan, header, cells_text, levels_text, parts, vdd))
    try:
        _, cpu = spice.run(path, folder)
        return cpu, 0
    except spice.SimulationError as error:
        if OP_FAILED not in getattr(error, "log", ""):
            raise
        first = error.cpu
    (folder / "lane.log").rename(folder / "lane_first.log")
    warm = folder / "header_warm.spice"
    warm.write_text(warm_header(Path(header).read_text()))
    op = folder / "lane_op.sp"
    op.write_text(deck(plan, warm, cells_text, levels_text, parts, vdd, analysis="op"))
    _, op_cpu = spice.run(op, folder)
    start = spice.read_operating_point(folder / "start.txt")
    path.write_text(deck(plan, header, cells_text, levels_text, parts, vdd, start=start))
    _, cpu = spice.run(path, folder)
    return first + op_cpu + cpu, 1


def main(plan):
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not cells:
        raise SystemExit("lane: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    for needed in [HOST, *PARTS, *LEVELS]:
        if not (ROOT / needed).is_file():
            raise SystemExit(f"lane: missing {needed}; run make first")

    cells_text, levels_text = slice_netlist(cells)
    parts = "\n".join(f".include {ROOT / p}" for p in PARTS)
    try:
        cpu, warm = simulate(plan, header, cells_text, levels_text, parts, vdd, folder)
        data = spice.read_table(folder / "lane.dat", [])
        result = analyse(data, plan, vdd, cpu)
        result.figures["warm_start"] = warm
        result.figures["channel_loss_8ghz_db"] = channel_loss(folder, header)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        raise SystemExit(1)
    np.savez_compressed(folder / "eye.npz", t=result.rx[0], v=result.rx[1],
                        start=result.figures["window_start_ns"] * 1e-9,
                        phase=result.eye.best.phase, bits=plan.bits)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return result
