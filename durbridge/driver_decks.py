import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import codes, lane, netlist, spice
from durbridge.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "spice/driver.sp"
CLOCKPATH = ROOT / "spice/clockpath.sp"
SERIALIZER = ROOT / "spice/serializer.sp"
CHANNEL = ROOT / "build/bench/channel.sp"
RECEIVER = ROOT / "bench/parts/receiver.sp"

UI = 62.5e-12
EDGE = 12e-12
SOURCE_OHMS = 50
WIRE = "{0.15f*cfac*wfac}"
MERGEABLE = {"bridge_unit", "predriver"}
CODE_PINS = ["pre0", "pre1", "pre2", "post0", "post1", "post2", "post3", "post4", "tail0", "tail1", "tail2",
             "cm0", "cm1", "en"]
DATA_PINS = ["dpre", "dmain", "dpost"]

# Operating points keep ngspice's own order (gmin stepping, then source stepping), because
# source stepping alone failed at ss_cold. Transients take the lane's looser tolerances.
OP_OPTIONS = "klu"
TRAN_OPTIONS = "klu reltol=3e-3 vntol=1e-5 abstol=1e-10"
# Source stepping first: about 85 Newton iterations for the driver at 25 C where gmin stepping
# took 600 to 1300, and the serializer's way to its operating point where gmin stepping failed
SOURCE_FIRST = " noopiter gminsteps=0"
# Newton from the nodesets alone, for decks that start next to their solution
NEWTON_ONLY = "optran 1 0 0 0 0 0"
# ngspice's own order less its pseudo-transient, whose result is refused
OWN_ORDER = "optran 1 1 1 0 0 0"
OP_FAILED = "The operating point could not be simulated successfully"


@dataclass
class Corner:
    header: Path
    cells: Path
    folder: Path
    vdd: float
    temp: float = 25.0
    signoff_header: Path = None     # with the project's rshunt, which the latch muxes need


def corner_from_env(bench):
    """The corner that signoff hands a command bench; exits when a part is missing."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SystemExit(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for needed in [Path(header), Path(cells), DRIVER, CHANNEL, RECEIVER, codes.HOST]:
        if not needed.is_file():
            raise SystemExit(f"{bench}: missing {needed}; run make first")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    own = folder / "header_driver.spice"
    own.write_text(without_rshunt(Path(header).read_text()))
    return Corner(own, Path(cells), folder, float(os.environ.get("SIGNOFF_VDD", "0.7")),
                  float(os.environ.get("SIGNOFF_TEMP", "25")), Path(header))


WARM = 25.0
WARM_STEPS = 4


def warm_sweep(temp):
    """A dc sweep of the temperature from 25 C to the corner's in four steps. Its first point
    is a fresh operating point at 25 C and each later one starts from the one before, which
    converges at the cold and hot corners where a fresh operating point there did not."""
    if temp == WARM:
        return f"temp {WARM:g} {WARM:g} 1"
    return f"temp {WARM:g} {temp:g} {(temp - WARM) / WARM_STEPS:g}"


def without_rshunt(header_text):
    """The corner's header less any rshunt option. With rshunt=1e8 the driver's operating point
    failed at ss_cold (P = 12) by every stepping method and took two to three times the
    iterations elsewhere, and it loads the sense pairs' nanoampere nodes. Decks with the
    serializer keep it, since its latch muxes need it to converge."""
    lines = []
    for line in header_text.splitlines():
        if line.strip().lower().startswith((".option", ".options")):
            words = [w for w in line.split() if not w.lower().startswith("rshunt=")]
            line = " ".join(words) if len(words) > 1 else ""
        lines.append(line)
    return "\n".join(lines) + "\n"


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    raise SystemExit(1)


# NETLISTS

def leaf_names(subckts):
    return {name for name, sub in subckts.items()
            if all(line.split()[0][0].upper() in "NRC" for line in sub.lines)}


def product_netlist(cells_path, levels=(DRIVER,), merge=True):
    """The cells and the SPICE levels above them. Merged, each array becomes one device with
    m and parallel bridge units and predrivers one scaled instance, which carry the same
    currents as the separate ones; a mismatch run must not merge."""
    cells_text = Path(cells_path).read_text()
    levels_text = "\n".join(Path(level).read_text() for level in levels)
    if not merge:
        return cells_text + "\n" + levels_text + "\n"
    own = netlist.read_subckts(cells_text)
    leaves = leaf_names(own)
    merged = [netlist.merge_devices(own[name]) for name in sorted(leaves)]
    merged_levels, scaled = netlist.merge_parallel(levels_text, own, MERGEABLE & set(own))
    return "\n".join([lane.without(cells_text, leaves), *merged, scaled, merged_levels]) + "\n"


def instance_path(levels_text, name, top="driver"):
    """Dotted path, as ngspice spells nets and devices, from an instance of top down to the
    instance called name."""
    subckts = netlist.read_subckts(levels_text)
    if top not in subckts:
        raise ValueError(f"no subcircuit {top}")
    found = []

    def walk(cell, path):
        for line in subckts[cell].lines:
            words = line.split()
            if words[0][0] not in "xX":
                continue
            here = path + [words[0].lower()]
            if words[0].lower() == name.lower():
                found.append(".".join(here))
            child = [w for w in words[1:] if "=" not in w][-1]
            if child in subckts:
                walk(child, here)

    walk(top, [])
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances called {name} below {top}")
    return found[0]


# MISMATCH
# The specification's mismatch: a 10 mV sigma threshold offset on every device, drawn by
# fixed seeds. The benches that draw it share these.

SIGMA = 0.010
SEEDS = range(1, 21)


def threshold_shift(corner):
    """Gate voltage at 1 uA a fin, drain at VDD, with SIGMA written as delvtrand less with
    none: the threshold shift that the kit's model makes of the offset. Returns volts and the
    CPU seconds."""
    body = ["vg g 0 0", "vd0 d0 0 {vdd}", "vd1 d1 0 {vdd}",
            "N0 d0 g 0 0 nmos_lvt l=20n nfin=1", f"N1 d1 g 0 0 nmos_lvt l=20n nfin=1 delvtrand={SIGMA}"]
    control = [f"dc vg 0 {corner.vdd:g} 0.25m", "wrdata threshold.dat i(vd0) i(vd1)"]
    _, cpu = run(corner.folder, "threshold",
                 deck("delvtrand on one device", corner.header, "", body, control, parts=False, options="klu"))
    data = spice.read_table(corner.folder / "threshold.dat", ["i(vd0)", "i(vd1)"], scale="v-sweep")
    gate = data["v-sweep"]
    at = []
    for name in ("i(vd0)", "i(vd1)"):
        current = -data[name]
        if current.max() < 1e-6 or current.min() > 1e-6:
            raise MeasureError(f"{name} never crosses 1 uA")
        at.append(float(np.interp(1e-6, current, gate)))
    return at[1] - at[0], cpu


def offset_error(result):
    """Why a bench's mismatch runs can't be trusted, or None: delvtrand must move the threshold
    down by the SIGMA written, to within 5 %. A bench that draws offsets fails on this."""
    shift = result["delvtrand_vth_shift_mv"]
    if not abs(shift + SIGMA * 1e3) <= 0.05 * SIGMA * 1e3:
        return f"delvtrand of {SIGMA * 1e3:g} mV moved the threshold by {shift:.3f} mV"
    return None


def parameter_name(device):
    return "dv_" + re.sub(r"[^a-z0-9]", "_", device.lower())


def plain_name(device):
    """A device name that ngspice's @device[parameter] syntax can reach (no brackets)."""
    return re.sub(r"[\[\]]", "_", device).rstrip("_")


def mismatch_netlist(cells_text, levels_text, sigma, seed):
    """Copy of the netlist in which every device takes its own threshold offset.

    Each device line gets delvtrand={dv_NAME}, each cell declares those parameters, and every
    instance in the levels passes its own draws from a normal generator of the given seed.
    Returns the text and the offsets by instance path. A device line that already stands for
    several devices (m=) would share one draw, so it is refused.
    """
    cells, levels, offsets = drawn_netlist(cells_text, levels_text, sigma, seed)
    return cells + "\n" + levels, offsets


def drawn_netlist(cells_text, levels_text, sigma, seed, drawn=None):
    """The cells and the levels of mismatch_netlist apart, and the offsets. With drawn, a set
    of cell names, only those cells take offsets and the other cells are copied as they are;
    instances of the drawn cells then take the same draws as in a netlist of those cells
    alone, given the same instance lines in the same order."""
    own = netlist.read_subckts(cells_text)
    leaves = leaf_names(own)
    if drawn is not None:
        unknown = set(drawn) - leaves
        if unknown:
            raise ValueError(f"no leaf cell {', '.join(sorted(unknown))} to draw offsets on")
        leaves = set(drawn)
    devices = {}
    out = []
    for name in sorted(leaves):
        sub = own[name]
        lines, params = [], []
        for line in sub.lines:
            words = line.split()
            if words[0][0].upper() == "N":
                if any(w.lower().startswith("m=") for w in words[1:]):
                    raise ValueError(f"{name}: {words[0]} is a merged device and can't take one offset")
                device = plain_name(words[0])
                params.append(parameter_name(words[0]))
                lines.append(" ".join([device, *words[1:], f"delvtrand={{{params[-1]}}}"]))
            else:
                lines.append(line)
        devices[name] = params
        header = f".subckt {name} {' '.join(sub.ports)}"
        if params:
            header += " " + " ".join(f"{p}=0" for p in params)
        out += [header, *lines, f".ends {name}"]
    rng = np.random.default_rng(seed)
    offsets = {}
    level_lines = []
    scope = None
    for raw in _joined(levels_text):
        words = raw.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            scope = words[1]
        if words and words[0][0] in "xX":
            cell = [w for w in words[1:] if "=" not in w][-1]
            if cell in leaves and devices[cell]:
                draws = rng.normal(0.0, sigma, len(devices[cell]))
                for param, value in zip(devices[cell], draws):
                    offsets[f"{scope}.{words[0]}.{param[3:]}"] = float(value)
                raw = raw + " " + " ".join(f"{p}={v:.6e}" for p, v in zip(devices[cell], draws))
        level_lines.append(raw)
    if not offsets:
        raise ValueError("no device took an offset")
    rest = lane.without(cells_text, leaves)
    return "\n".join([rest, *out]) + "\n", "\n".join(level_lines) + "\n", offsets


def _joined(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# BENCH PARTS

def tagged(net, tag):
    return f"{net}_{tag}" if tag else net


def data_pwl(bits, start, vdd, delay=0.0):
    """PWL corner points of a CMOS data waveform, bit k from start + delay + k UI, 12 ps edges."""
    level = int(bits[0])
    points = [(0.0, level)]
    for k, bit in enumerate(bits):
        bit = int(bit)
        if bit != level:
            edge = start + delay + k * UI
            points += [(edge, level), (edge + EDGE, bit)]
            level = bit
    return "pwl(" + " ".join(f"{t:.5e} {vdd if v else 0}" for t, v in points) + ")"


def pattern_data(bits, start, vdd, tag=""):
    """dmain carries the bits, dpre the same bits one UI earlier and dpost one UI later, each
    through 50 ohm."""
    if start < UI:
        raise ValueError(f"data start {start:.3g} s leaves dpre no UI before it")
    lines = []
    for pin, delay in (("dpre", -UI), ("dmain", 0.0), ("dpost", UI)):
        node = tagged(pin, tag)
        lines.append(f"v{node} {node}_source 0 {data_pwl(bits, start, vdd, delay)}")
        lines.append(f"r{node} {node}_source {node} {SOURCE_OHMS}")
    return lines


def static_data(main, post, vdd, tag="", pre=None):
    """Data held: dmain at main, dpost (the bit before) at post, dpre (the bit after) at pre,
    which is main unless given."""
    lines = []
    for pin, level in (("dpre", main if pre is None else pre), ("dmain", main), ("dpost", post)):
        node = tagged(pin, tag)
        lines.append(f"v{node} {node}_source 0 {vdd if level else 0}")
        lines.append(f"r{node} {node}_source {node} {SOURCE_OHMS}")
    return lines


def channel_dc(folder):
    """The channel ladder at DC, as one resistor a leg, from an operating point of the ladder.

    At DC its capacitors are open and its inductors short, so the two legs are plain series
    resistances; the check refuses a ladder with any other path. Operating points solve
    about six times faster on this than on the ladder.
    """
    body = ["ip 0 inp dc 1m", "in 0 inn dc 2m", "xchannel inp inn outp outn channel",
            "vop outp 0 0", "von outn 0 0"]
    control = ["op", "print v(inp) v(inn) i(vop) i(von) > channel_dc.txt"]
    text = deck("channel ladder at DC", None, "", body, control, parts=True, supplies=False)
    run(folder, "channel_dc", text)
    v = read_values(Path(folder) / "channel_dc.txt", ["v(inp)", "v(inn)", "i(vop)", "i(von)"])
    if abs(v["i(vop)"] - 1e-3) > 1e-9 or abs(v["i(von)"] - 2e-3) > 1e-9:
        raise spice.SimulationError(f"the channel ladder leaks at DC: {v}")
    legs = v["v(inp)"] / 1e-3, v["v(inn)"] / 2e-3
    if min(legs) <= 0:
        raise spice.SimulationError(f"the channel ladder has legs of {legs} ohm at DC")
    return "\n".join([".subckt channel_dc inp inn outp outn", f"rp inp outp {legs[0]:.6g}",
                      f"rn inn outn {legs[1]:.6g}", ".ends channel_dc"])


def driver_copy(tag="", load="channel"):
    """One driver with its reference current and its load; nets carry the tag.

    load "channel": the channel ladder and the bench receiver. "dc": the ladder's DC
    equivalent (channel_dc) and the receiver, for operating points. "none": the pads alone.
    """
    t = lambda net: tagged(net, tag)  # noqa: E731
    pins = " ".join([*map(t, DATA_PINS), *CODE_PINS, t("iref"), t("txp"), t("txn"), "vdd", "0"])
    lines = [
        f"i{t('iref')} bench {t('iref')} 50u",
        f"x{t('driver')} {pins} driver",
    ]
    if load in ("channel", "dc"):
        cell = "channel" if load == "channel" else "channel_dc"
        lines.append(f"x{t('channel')} {t('txp')} {t('txn')} {t('rxp')} {t('rxn')} {cell}")
    elif load != "none":
        raise ValueError(f"unknown load {load!r}")
    if load != "none":
        lines.append(f"x{t('receiver')} {t('rxp')} {t('rxn')} rxload")
    for pin in [*DATA_PINS, "iref", "txp", "txn"]:
        lines.append(f"cw{t(pin)} {t(pin)} 0 {WIRE}")
    return lines


def code_sources(levels, vdd):
    """Sources for the driver's code pins at the levels that the logic put out."""
    return [line for line in codes.sources(levels, high=f"{vdd:g}")
            if line.split()[1] in CODE_PINS]


def code_alters(levels, vdd):
    """Control lines that move every driver code pin to the logic's levels."""
    return [f"alter vcode_{pin} dc = {vdd if levels[pin] else 0:g}" for pin in CODE_PINS]


def deck(title, header, netlist_text, body, control, options=OP_OPTIONS, parts=True, supplies=True, optran=None):
    includes = [f".include {header}"] if header else []
    if parts:
        includes += [f".include {CHANNEL}", f".include {RECEIVER}"]
    return "\n".join([
        title,
        *includes,
        netlist_text,
        *(["vdd vdd 0 {vdd}", "vbench bench 0 {vdd}"] if supplies else []),
        *body,
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # No deck runs ngspice's pseudo-transient, its last resort. It ran 6.5 minutes at
        # ss_hot before failing, and where it converges it leaves hold caps away from DC.
        "optran 0 0 1 0 0 0" if SOURCE_FIRST in options else optran or OWN_ORDER,
        *control,
        f"echo {spice.END_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log, cpu = spice.run(path, folder)
    lane.refuse_pseudo_transient(log, path)
    return log, cpu


def run_either(folder, name, make, options):
    """Run the deck make(options) with source stepping first, and again in ngspice's own order
    (less the pseudo-transient) when that operating point fails, then once more with the
    Sparse solver in place of KLU. Returns the log and the CPU seconds of every run."""
    try:
        return run(folder, name, make(options + SOURCE_FIRST))
    except spice.SimulationError as error:
        if OP_FAILED not in getattr(error, "log", ""):
            raise
        first = error.cpu
    Path(folder, f"{name}.log").rename(Path(folder, f"{name}_source_first.log"))
    try:
        log, cpu = run(folder, name, make(options))
        return log, first + cpu
    except spice.SimulationError as error:
        if OP_FAILED not in getattr(error, "log", "") or "klu" not in options.split():
            raise
        second = getattr(error, "cpu", 0.0)
    # At ss_hot, P = 0 and CM code 0 the driver behind the pads' series resistors found no
    # operating point with KLU in either order, and found it with ngspice's Sparse solver.
    Path(folder, f"{name}.log").rename(Path(folder, f"{name}_klu.log"))
    log, cpu = run(folder, name, make(" ".join("sparse" if word == "klu" else word for word in options.split())))
    return log, first + second + cpu


# READING

def read_values(path, names):
    """'name = value' lines that ngspice's print writes; every name asked for must be there."""
    values = {name.lower(): value for name, value in spice.read_printed(path)}
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise spice.SimulationError(f"{path} lacks {', '.join(missing)}")
    if not all(np.isfinite(values[n.lower()]) for n in names):
        raise spice.SimulationError(f"{path} holds values that are not finite")
    return {n: values[n.lower()] for n in names}


def read_rows(path, names, count=1):
    """The last count rows of a wrdata table (a dc sweep may leave one row) by column name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"no data in {path}")
    with path.open() as handle:
        header = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise spice.SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < count or data.shape[1] != len(header):
        raise spice.SimulationError(f"{path} is garbled: {data.shape} against {len(header)} names")
    missing = [n for n in names if n.lower() not in header]
    if missing:
        raise spice.SimulationError(f"{path} lacks {', '.join(missing)}")
    rows = data[-count:]
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError(f"{path} holds values that are not finite")
    return {n: rows[:, header.index(n.lower())] for n in [header[0], *names]}


def warm_start(folder, name, title, header, text, body, temp, options=OP_OPTIONS):
    """The corner's operating point by a warm sweep, as .nodeset lines for the next run."""
    control = [f"dc {warm_sweep(temp)}", "set filetype=ascii", f"write {name}.raw"]
    make = lambda options: deck(title, header, text, body, control, options=options)  # noqa: E731
    _, cpu = run_either(folder, name, make, options)
    solution = spice.read_raw_last(Path(folder) / f"{name}.raw")
    return [f".nodeset v({node})={value:.9g}" for node, value in solution.items() if not held_by_source(node)], cpu


def held_by_source(node):
    """Nodes that a bench source holds. They take no .nodeset, as KLU may have no
    matrix entry on which to hold one (bench carries only a source and a current source)."""
    return (node in {"vdd", "bench", *CODE_PINS} or re.fullmatch(r"dcc\d", node) is not None
            or node.endswith(("_source", "_src")))


def corner_states(corner, name, title, text, body, states, probes):
    """Operating points of one deck in several states at the corner, with probes printed.

    states maps a tag to the control lines that set that state up in full. Every state is
    solved by a supply ramp at 25 C, and Newton then starts at the corner from that solution,
    as the lane starts from its own 25 C solution. Returns {tag: {probe: value}} and the CPU
    seconds of every run.

    The kit's BSIM-CMG has no voltage limiting, so Newton overshoots wherever a large step
    turns devices on. A fresh operating point at 25 C went to NaN in the driver at P = 15
    (ff models, rfac = 1.15) by every stepping method, and a ramp at -40 C failed 4 of 18
    states at x_ss_cold_slow_rc. This sequence converged at the five locked corners and
    the four crossed ones.
    """
    folder = Path(corner.folder)
    warm = folder / f"{name}_header_warm.spice"
    warm.write_text(lane.warm_header(Path(corner.header).read_text()))
    control = ["set filetype=ascii"]
    for tag, lines in states.items():
        control += [*lines, f"dc {lane.supply_ramp(corner.vdd)}", f"write {name}_{tag}.raw"]
    make = lambda options: deck(f"{title}, supply ramps at 25 C", warm, text, body, control,  # noqa: E731
                                options=options)
    _, cpu = run_either(folder, f"{name}_warm", make, OP_OPTIONS)

    found = {}
    for tag, lines in states.items():
        raw = folder / f"{name}_{tag}.raw"
        solution = spice.read_raw_last(raw)
        if abs(solution.get("vdd", 0.0) - corner.vdd) > 1e-9:
            raise spice.SimulationError(f"the supply ramp of {tag} stopped at {solution.get('vdd')} V")
        # drop each raw file once read, as it holds every node at all 41 points (about 0.8 MB)
        raw.unlink()
        nodesets = [f".nodeset v({node})={value:.9g}" for node, value in solution.items() if not held_by_source(node)]
        control = [*lines, "op", f"print {' '.join(probes)} > {name}_{tag}.txt"]
        _, more = run(folder, f"{name}_{tag}", deck(title, corner.header, text, body + nodesets, control,
                                                   optran=NEWTON_ONLY))
        cpu += more
        found[tag] = read_values(folder / f"{name}_{tag}.txt", probes)
    return found, cpu


def run_transient(corner, name, title, text, body, control, header=None, op_options=OP_OPTIONS):
    """A transient whose operating point starts from nodesets at the corner's solution, found
    by a warm sweep, so that no corner depends on a fresh operating point converging. uic
    would leave the channel's inductor currents at zero. Returns the CPU seconds."""
    header = header or corner.header
    start, cpu = warm_start(corner.folder, f"{name}_start", title, header, text, body, corner.temp, op_options)
    _, more = run(corner.folder, name, deck(title, header, text, body + start, control, options=TRAN_OPTIONS))
    return cpu + more


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
