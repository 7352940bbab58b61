import argparse
import dataclasses
import math
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

REFERENCE_HZ = 8e9  # line impedances and delays are nominal here
FIT_BAND_HZ = (0.1e9, 20e9)
SKIN_POLES_HZ = (0.3e9, 20e9)
DIELECTRIC_POLES_HZ = (1e9, 8.5e9)
PORT_OHMS = 50.0

# Neighbouring sections of a line share 1/12 of a section's inductance as mutual inductance.
# This cancels the leading phase error of a lumped LC ladder, so 8 ps sections hold the
# group delay of the line within about 1 ps up to 16 GHz without more nodes.
ADJACENT_SHARE = 1 / 12


# SEGMENTS

@dataclasses.dataclass(frozen=True)
class CoupledLine:
    name: str
    prefix: str
    length_mm: float
    delay_ps_per_mm: float
    z_odd: float
    z_even: float
    r_dc: float  # ohm/mm, each conductor
    r_skin: float  # ohm/mm at 1 GHz, each conductor, roughness included
    loss_tangent: float
    sections: int
    loss_every: int  # sections per lumped loss


@dataclasses.dataclass(frozen=True)
class Via:
    name: str
    prefix: str
    inductance: float  # each conductor
    coupling: float
    capacitance: float  # each conductor to ground
    mutual_capacitance: float


PACKAGE = CoupledLine(name="package trace", prefix="pk", length_mm=12, delay_ps_per_mm=6.2, z_odd=50, z_even=60,
                      r_dc=0.08, r_skin=0.33, loss_tangent=0.005, sections=12, loss_every=2)
LAUNCH_VIA = Via(name="launch via", prefix="va", inductance=0.30e-9, coupling=0.15, capacitance=0.16e-12, mutual_capacitance=0.025e-12)
STRIPLINE = CoupledLine(name="stripline", prefix="sl", length_mm=200, delay_ps_per_mm=6.67, z_odd=50, z_even=57, r_dc=0.01,
                        r_skin=0.169, loss_tangent=0.02, sections=160, loss_every=2)
LANDING_VIA = dataclasses.replace(LAUNCH_VIA, name="landing via", prefix="vb")
CHANNEL = (PACKAGE, LAUNCH_VIA, STRIPLINE, LANDING_VIA)

# SECOND CHANNEL
# A lower-loss laminate with a 30 mm section of 80 ohm differential part way along, as a
# connector breakout would leave. It is only for comparing the model and the pad term
# with the lane off the first channel, and no row reads it.
SECOND_LOSS_TANGENT = 0.010
SECOND_NEAR = dataclasses.replace(STRIPLINE, name="stripline to the 80 ohm section", prefix="sa", length_mm=110,
                                  sections=88, loss_tangent=SECOND_LOSS_TANGENT)
NARROW = CoupledLine(name="80 ohm section", prefix="sn", length_mm=30, delay_ps_per_mm=6.67, z_odd=40, z_even=46,
                     r_dc=0.008, r_skin=0.14, loss_tangent=SECOND_LOSS_TANGENT, sections=24, loss_every=2)
SECOND_FAR = dataclasses.replace(SECOND_NEAR, name="stripline after the 80 ohm section", prefix="sb", length_mm=60,
                                 sections=48)
SECOND_CHANNEL = (PACKAGE, LAUNCH_VIA, SECOND_NEAR, NARROW, SECOND_FAR, LANDING_VIA)


# REFLECTIVE CHANNEL
# The first channel's parts with an open stub at the launch via, as the via barrel left
# below the stripline layer of a thick board would be, resonant near 15 GHz. The stripline
# is shortened to 170 mm so that the loss at 8 GHz stays within 0.1 dB of the first
# channel's. It is only for judging the duty loop and the pad term on a channel that sends
# reflections back to the pads, and no row reads it.


@dataclasses.dataclass(frozen=True)
class Stub:
    name: str
    line: CoupledLine  # hangs from the node pair where it sits, open at its far end


VIA_STUB = Stub(name="via stub", line=dataclasses.replace(
    STRIPLINE, name="via stub", prefix="st", length_mm=2.5, z_odd=45, z_even=55, sections=4))
REFLECTIVE_STRIPLINE = dataclasses.replace(STRIPLINE, name="stripline after the via stub", prefix="sr",
                                           length_mm=170, sections=136)
REFLECTIVE_CHANNEL = (PACKAGE, LAUNCH_VIA, VIA_STUB, REFLECTIVE_STRIPLINE, LANDING_VIA)
CHANNELS = {"first": CHANNEL, "second": SECOND_CHANNEL, "reflective": REFLECTIVE_CHANNEL}


# LOSS FITS

def _fit_grid():
    return np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), 120)


def skin_branches(r_skin):
    """(R, L) of parallel R-L branches in series, whose sum follows r_skin * sqrt(f / 1 GHz) * (1 + j)."""
    frequency = _fit_grid()
    poles = np.array(SKIN_POLES_HZ)
    ratio = 1j * frequency[:, None] / poles
    basis = ratio / (1 + ratio)
    target = np.sqrt(frequency / 1e9) * (1 + 1j)
    scale = np.abs(target)[:, None]
    matrix = np.vstack([basis.real / scale, basis.imag / scale])
    wanted = np.concatenate([target.real / np.abs(target), target.imag / np.abs(target)])
    weights = np.linalg.lstsq(matrix, wanted, rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError("the skin-effect fit gave a branch that is not passive")
    return [(r_skin * weight, r_skin * weight / (2 * math.pi * pole)) for weight, pole in zip(weights, poles)]


def skin_impedance(r_dc, r_skin, frequency):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.full(frequency.shape, r_dc, dtype=complex)
    for resistance, inductance in skin_branches(r_skin):
        reactance = 2j * math.pi * frequency * inductance
        impedance += resistance * reactance / (resistance + reactance)
    return impedance


def dielectric_terms(loss_tangent):
    """Share of the capacitance that stays at high frequency, and [(share, pole Hz)] of the Debye branches."""
    frequency = _fit_grid()
    poles = np.array(DIELECTRIC_POLES_HZ)
    basis = 1 / (1 + 1j * frequency[:, None] / poles)
    weights = np.linalg.lstsq(-basis.imag, np.full(len(frequency), loss_tangent), rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError("the dielectric fit gave a branch that is not passive")
    at_reference = np.sum(weights / (1 + 1j * REFERENCE_HZ / poles)).real
    return 1 - at_reference, list(zip(weights, poles))


# NETLIST

class Ladder:
    def __init__(self):
        self.elements = []  # (name, first, second, value); a K element names two inductors
        self.values = {}
        self.labels = {}  # element index: comment line before it

    def label(self, text):
        self.labels[len(self.elements)] = text

    def add(self, name, first, second, value):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} would have the value {value}")
        self.elements.append((name, first, second, value))
        self.values[name] = value

    def nodes(self):
        return sorted({node for name, *pins, _ in self.elements if name[0] != "K" for node in pins} - {"0"})

    def spice(self):
        lines = ["* written by durbridge.channel, edit the generator and not this file", ".subckt channel inp inn outp outn",
                 "* Every inductor couples only to its neighbours, and ngspice would otherwise list them all",
                 "* in a note on each instance.",
                 ".option indverbosity=1"]
        for index, (name, first, second, value) in enumerate(self.elements):
            if index in self.labels:
                lines += ["", f"* {self.labels[index].upper()}"]
            lines.append(f"{name} {first} {second} {value:.7g}")
        return "\n".join(lines + [".ends channel", ""])


def _shunt(ladder, tag, pair, ground, mutual, steady_weight, branch_weight, loss_tangent):
    """Capacitance at one node pair. The time constants of the dielectric branches are set on the odd mode."""
    steady, terms = dielectric_terms(loss_tangent)
    p, n = pair
    ladder.add(f"C{tag}p", p, "0", ground * steady * steady_weight)
    ladder.add(f"C{tag}n", n, "0", ground * steady * steady_weight)
    ladder.add(f"C{tag}m", p, n, mutual * steady * steady_weight)
    if not branch_weight:
        return
    for index, (share, pole) in enumerate(terms):
        inner = (f"{tag}d{index}p", f"{tag}d{index}n")
        resistance = 1 / (2 * math.pi * pole * share * branch_weight * (ground + 2 * mutual))
        for side in (0, 1):
            ladder.add(f"R{tag}d{index}{'pn'[side]}", pair[side], inner[side], resistance)
            ladder.add(f"C{tag}d{index}{'pn'[side]}", inner[side], "0", ground * share * branch_weight)
        ladder.add(f"C{tag}d{index}m", *inner, mutual * share * branch_weight)


def _series_loss(ladder, tag, start, end, r_dc, r_skin):
    """DC resistance, then the skin-effect branches, from start to end."""
    steps = [(r_dc, None), *skin_branches(r_skin)]
    node = start
    for index, (resistance, inductance) in enumerate(steps):
        following = end if index == len(steps) - 1 else f"{tag}s{index}"
        ladder.add(f"R{tag}s{index}", node, following, resistance)
        if inductance:
            ladder.add(f"L{tag}s{index}", node, following, inductance)
        node = following


def add_line(ladder, line, start, finish):
    count, every = line.sections, line.loss_every
    if count % every:
        raise ValueError(f"line {line.prefix} has {count} sections, not a multiple of {every}")
    section_mm = line.length_mm / count
    delay = line.delay_ps_per_mm * 1e-12 * section_mm

    # modal values of one section
    internal = skin_impedance(0, line.r_skin * section_mm, REFERENCE_HZ).imag / (2 * math.pi * REFERENCE_HZ)
    l_even, l_odd = line.z_even * delay - internal, line.z_odd * delay - internal
    c_even, c_odd = delay / line.z_even, delay / line.z_odd
    self_l, mutual_l = (l_even + l_odd) / 2, (l_even - l_odd) / 2
    ground, mutual_c = c_even, (c_odd - c_even) / 2

    def pair(index):
        if index == 0:
            return start
        if index == count:
            return finish
        return f"{line.prefix}p{index}", f"{line.prefix}n{index}"

    # shunt, with halves at both ends and dielectric loss every few nodes
    for index in range(count + 1):
        weight = 0.5 if index in (0, count) else 1
        branch = weight * every if index % every == 0 else 0
        _shunt(ladder, f"{line.prefix}{index}", pair(index), ground, mutual_c, weight, branch, line.loss_tangent)

    # series inductance, with conductor loss every few sections
    names = []
    for index in range(count):
        share = 1 - (2 - (index in (0, count - 1))) * ADJACENT_SHARE
        lossy = index % every == every // 2
        for side in (0, 1):
            tag = f"{line.prefix}{'pn'[side]}{index}"
            first, second = pair(index)[side], pair(index + 1)[side]
            ladder.add(f"L{tag}", first, f"{tag}x" if lossy else second, self_l * share)
            if lossy:
                _series_loss(ladder, tag, f"{tag}x", second, line.r_dc * section_mm * every,
                             line.r_skin * section_mm * every)
        names.append((f"L{line.prefix}p{index}", f"L{line.prefix}n{index}", share))

    # coupling within a section and to the next one
    for index, (p, n, share) in enumerate(names):
        _couple(ladder, f"K{line.prefix}{index}", p, n, mutual_l * share)
        if index + 1 < count:
            p_next, n_next, _ = names[index + 1]
            _couple(ladder, f"K{line.prefix}{index}a", p, p_next, self_l * ADJACENT_SHARE)
            _couple(ladder, f"K{line.prefix}{index}b", n, n_next, self_l * ADJACENT_SHARE)
            _couple(ladder, f"K{line.prefix}{index}c", p, n_next, mutual_l * ADJACENT_SHARE)
            _couple(ladder, f"K{line.prefix}{index}d", n, p_next, mutual_l * ADJACENT_SHARE)


def _couple(ladder, name, first, second, mutual):
    ladder.add(name, first, second, mutual / math.sqrt(ladder.values[first] * ladder.values[second]))


def add_via(ladder, via, start, finish):
    for tag, pair in (("a", start), ("b", finish)):
        ladder.add(f"C{via.prefix}{tag}p", pair[0], "0", via.capacitance / 2)
        ladder.add(f"C{via.prefix}{tag}n", pair[1], "0", via.capacitance / 2)
        ladder.add(f"C{via.prefix}{tag}m", *pair, via.mutual_capacitance / 2)
    ladder.add(f"L{via.prefix}p", start[0], finish[0], via.inductance)
    ladder.add(f"L{via.prefix}n", start[1], finish[1], via.inductance)
    ladder.add(f"K{via.prefix}", f"L{via.prefix}p", f"L{via.prefix}n", via.coupling)


def build(segments=CHANNEL):
    ladder = Ladder()
    start = ("inp", "inn")
    for position, segment in enumerate(segments):
        if isinstance(segment, Stub):
            if position in (0, len(segments) - 1):
                raise ValueError(f"{segment.name} must hang between two segments")
            ladder.label(segment.name)
            prefix = segment.line.prefix
            add_line(ladder, segment.line, start, (f"{prefix}po", f"{prefix}no"))
            continue
        last = position == len(segments) - 1
        finish = ("outp", "outn") if last else (f"{segment.prefix}p", f"{segment.prefix}n")
        ladder.label(segment.name)
        (add_line if isinstance(segment, CoupledLine) else add_via)(ladder, segment, start, finish)
        start = finish
    return ladder


# AC ANALYSIS

def node_voltages(elements, frequency, injected, probes):
    """Voltages at the probed nodes of a network of R, L, C and K, for each frequency and each excitation.

    injected maps a node to its currents, one for each excitation.
    """
    nodes = sorted({node for name, *pins, _ in elements if name[0] != "K" for node in pins} - {"0"})
    number = {node: index for index, node in enumerate(nodes)}
    inductors = {element[0]: element for element in elements if element[0][0] == "L"}
    row = {name: len(nodes) + index for index, name in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    steady, slope = scipy.sparse.lil_matrix((size, size)), scipy.sparse.lil_matrix((size, size))

    def stamp(matrix, first, second, value):
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if a != "0" and b != "0":
                matrix[number[a], number[b]] += sign * value

    for name, first, second, value in elements:
        if name[0] == "R":
            stamp(steady, first, second, 1 / value)
        elif name[0] == "C":
            stamp(slope, first, second, value)
        elif name[0] == "L":
            for node, sign in ((first, 1), (second, -1)):
                if node != "0":
                    steady[number[node], row[name]] += sign
                    steady[row[name], number[node]] += sign
            slope[row[name], row[name]] -= value
        elif name[0] == "K":
            mutual = value * math.sqrt(inductors[first][3] * inductors[second][3])
            slope[row[first], row[second]] -= mutual
            slope[row[second], row[first]] -= mutual

    columns = len(next(iter(injected.values())))
    source = np.zeros((size, columns), dtype=complex)
    for node, currents in injected.items():
        source[number[node]] = currents
    picked = [number[node] for node in probes]
    steady, slope = steady.tocsc(), slope.tocsc()
    solved = np.array([scipy.sparse.linalg.splu((steady + 2j * math.pi * hertz * slope).tocsc()).solve(source)[picked]
                       for hertz in frequency])
    return {node: solved[:, index, :] for index, node in enumerate(probes)}


def mixed_mode(ladder, frequency):
    """Sdd21 (100 ohm) and Scc21 (25 ohm) of the ladder between 50 ohm ports."""
    ports = ("inp", "inn", "outp", "outn")
    loads = [(f"Rport{node}", node, "0", PORT_OHMS) for node in ports]
    volts = node_voltages(ladder.elements + loads, frequency,
                          {"inp": [0.5 / PORT_OHMS, 1 / PORT_OHMS], "inn": [-0.5 / PORT_OHMS, 1 / PORT_OHMS]},
                          ("outp", "outn"))
    differential = through(volts["outp"][:, 0] - volts["outn"][:, 0], 1.0)
    common = through((volts["outp"][:, 1] + volts["outn"][:, 1]) / 2, 1.0)
    return differential, common


# MEASUREMENT

def read_table(path, columns):
    """The rows of an ngspice wrdata file, as floats; a missing, empty, ragged or non-finite file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path} holds no data")
    if any(len(row) != columns for row in rows):
        raise ValueError(f"{path} has rows that are not {columns} numbers wide")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.size == 0 for array in arrays):
        raise ValueError("empty data")
    if any(array.shape != arrays[0].shape for array in arrays):
        raise ValueError("data of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("data that is not finite")
    return arrays


def through(far, emf):
    """S21 between matched ports, from the far-end voltage and the source EMF of one mode."""
    (far,) = _checked(far)
    return 2 * far / emf


def loss_db(frequency, s21, hertz):
    """Insertion loss in positive dB at one frequency, interpolated in dB."""
    frequency, s21 = _checked(frequency, s21)
    if not frequency[0] <= hertz <= frequency[-1] or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{hertz:g} Hz is outside an ascending sweep")
    return float(np.interp(hertz, frequency, -20 * np.log10(np.abs(s21))))


def trapezoid(time, start, width, edge, amplitude):
    """A pulse that rises from start over edge, and is width long between its 50 % points."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def trapezoid_spectrum(frequency, start, width, edge, amplitude):
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * math.pi * frequency * centre)


def pulse_response(frequency, transfer, spectrum, step):
    """Times and response over one period 1/df, by inverse FFT of transfer * spectrum on a grid that starts at DC."""
    frequency, transfer, spectrum = _checked(frequency, transfer, spectrum)
    spacing = frequency[1] - frequency[0] if len(frequency) > 1 else 0
    if frequency[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ValueError("the inverse FFT needs an even frequency grid from DC")
    count = int(round(1 / (spacing * step)))
    if abs(count * spacing * step - 1) > 1e-6 or count // 2 + 1 < len(frequency):
        raise ValueError("the time step does not divide the period, or is too long for the highest frequency")
    product = transfer * spectrum
    product[0] = product[0].real
    values = np.fft.irfft(product, count) * count * spacing
    return np.arange(count) * step, values


def pulse_error_pct(time, simulated, reference_time, reference):
    """Largest difference of a simulated pulse from a reference, in % of the reference peak."""
    time, simulated = _checked(time, simulated)
    reference_time, reference = _checked(reference_time, reference)
    if np.any(np.diff(time) < 0):
        raise ValueError("simulated times do not ascend")

    # ngspice can write the last time point twice
    advancing = np.append(np.diff(time) > 0, True)
    time, simulated = time[advancing], simulated[advancing]
    step = np.min(np.diff(reference_time)) if len(reference_time) > 1 else 0
    if reference_time[0] < time[0] - step or reference_time[-1] > time[-1] + step:
        raise ValueError("the simulation does not cover the reference")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference pulse is zero")
    difference = np.interp(reference_time, time, simulated) - reference
    return float(100 * np.max(np.abs(difference)) / peak)


def pulse_timing(time, values, threshold=0.01):
    """Time of the peak, and first and last times at which |value| reaches threshold of the peak."""
    time, values = _checked(time, values)
    peak = np.argmax(np.abs(values))
    above = np.flatnonzero(np.abs(values) >= threshold * np.abs(values[peak]))
    return time[peak], time[above[0]], time[above[-1]]


def capacitance(frequency, impedance, hertz):
    """The capacitance with the reactance of impedance at one frequency; an inductive reactance fails."""
    frequency, impedance = _checked(frequency, impedance)
    if not frequency[0] <= hertz <= frequency[-1] or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{hertz:g} Hz is outside an ascending sweep")
    reactance = np.interp(hertz, frequency, impedance.imag)
    if reactance >= 0:
        raise ValueError(f"the impedance is not capacitive at {hertz:g} Hz")
    return float(-1 / (2 * math.pi * hertz * reactance))


def resonance(frequency, impedance, low, high):
    """Frequency and magnitude of the largest |Z| between low and high."""
    frequency, impedance = _checked(frequency, impedance)
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if not len(inside):
        raise ValueError("no point lies in the band")
    best = inside[np.argmax(np.abs(impedance[inside]))]
    return float(frequency[best]), float(np.abs(impedance[best]))


# PLOT

def plot(path, ladder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 400)
    differential, common = mixed_mode(ladder, frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(differential)), label="Sdd21 (100 ohm)")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(common)), label="Scc21 (25 ohm)", linestyle="--")
    loss = loss_db(frequency, differential, 8e9)
    axes.plot([8], [-loss], "o", color="black")
    axes.annotate(f"{loss:.2f} dB loss at 8 GHz", (8, -loss), textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transmission (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": "generated by python -m durbridge.channel --plot"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Write the channel ladder as a SPICE subcircuit.")
    parser.add_argument("--out", type=Path, help="subcircuit file")
    parser.add_argument("--plot", type=Path, help="loss plot (PNG)")
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="first")
    options = parser.parse_args()
    if not options.out and not options.plot:
        parser.error("give --out, --plot or both")
    ladder = build(CHANNELS[options.channel])
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(ladder.spice())
    if options.plot:
        plot(options.plot, ladder)


if __name__ == "__main__":
    main()
