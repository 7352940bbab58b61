import numpy as np


def nrz(bits, ui, amplitude=0.2, edge=8e-12, step=0.25e-12, start=0.0, offsets=None, tail=None):
    """Differential NRZ with tanh edges; offsets[k] moves the boundary that starts bit k."""
    bits = np.asarray(bits)
    boundaries = start + ui * np.arange(bits.size + 1)
    if offsets is not None:
        boundaries[:-1] = boundaries[:-1] + np.asarray(offsets)[: bits.size]
    end = boundaries[-1] + (tail if tail is not None else ui)
    t = np.arange(start - ui, end, step)
    levels = np.where(bits > 0, amplitude, -amplitude)
    v = np.full_like(t, levels[0])
    for k in range(1, bits.size):
        if levels[k] != levels[k - 1]:
            v += (levels[k] - levels[k - 1]) / 2 * (1 + np.tanh((t - boundaries[k]) / (edge / 2.2)))
    return t, v


def clock(period, high, cycles, vdd=0.7, edge=12e-12, step=0.25e-12, start=50e-12):
    """Rail-to-rail clock whose 50 % high time is 'high'."""
    t = np.arange(0, start + period * cycles + period, step)
    v = np.zeros_like(t)
    for k in range(cycles):
        rise = start + k * period
        fall = rise + high
        v += vdd / 2 * (np.tanh((t - rise) / (edge / 2.2)) - np.tanh((t - fall) / (edge / 2.2)))
    return t, v


def ramp_raw(node, level, vdd):
    """An ascii raw file of a two-point supply ramp that ends with node at level."""
    return "\n".join([
        "Title: ramp", "No. Variables: 3", "No. Points: 2", "Variables:",
        "\t0\tv(v-sweep)\tvoltage", "\t1\tv(vdd)\tvoltage", f"\t2\tv({node})\tvoltage", "Values:",
        f"0\t{vdd / 2}", f"\t{vdd / 2}", f"\t{level / 3}",
        f"1\t{vdd}", f"\t{vdd}", f"\t{level}", ""])
