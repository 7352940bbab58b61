import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from durbridge.prbs import prbs7  # noqa: E402

UI = 62.5e-12
EDGE = 12e-12
START = 2e-9
SOURCE_OHMS = 50


def pwl_points(bits, delay):
    """Corner points of a CMOS data waveform, bit k starting at START + delay + k UI."""
    points = [(0.0, bits[0])]
    level = bits[0]
    for k, bit in enumerate(bits):
        if bit != level:
            edge = START + delay + k * UI
            points += [(edge, level), (edge + EDGE, bit)]
            level = bit
    return points


def pwl_text(points):
    words = [f"{t * 1e12:.1f}p {'{vdd}' if v else '0'}" for t, v in points]
    lines, line = [], []
    for word in words:
        line.append(word)
        if len(line) == 8:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "\n".join(lines)


def source_pair(name, bits, about):
    """A subcircuit driving dmain and dpost (one UI later) through 50 ohm."""
    text = [f"* {about}", f".subckt {name} dmain dpost"]
    for pin, delay in (("dmain", 0.0), ("dpost", UI)):
        text.append(f"v{pin} {pin}_source 0 pwl(")
        text.append(pwl_text(pwl_points(bits, delay)) + ")")
        text.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")
    text.append(f".ends {name}")
    return "\n".join(text)


def main():
    prbs = [0] * 8 + [int(b) for b in prbs7(127)] * 2
    long_prbs = [0] * 8 + [int(b) for b in prbs7(127)] * 3
    toggle = [0] * 8 + [0, 0, 1, 1] * 24
    parts = [
        "* written by bench/driver_patterns.py",
        f"* bits start at {START * 1e9:g} ns, {UI * 1e12:g} ps each, {EDGE * 1e12:g} ps edges",
        "",
        source_pair("driver_prbs7", prbs, "eight zeros, then PRBS7 twice"),
        "",
        source_pair("driver_prbs7_long", long_prbs, "eight zeros, then PRBS7 three times"),
        "",
        source_pair("driver_0011", toggle, "eight zeros, then 0011 repeated"),
    ]
    out = Path(__file__).resolve().parent / "driver_patterns.sp"
    out.write_text("\n".join(parts) + "\n")


if __name__ == "__main__":
    main()
