#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build/rtl/reset/tb_txlogic.vvp"

# txlogic outputs in the order that the testbench prints them, with their reset values
OUTPUTS = [
    ("d", 8, 0), ("pre", 3, 0), ("post", 5, 0), ("tail", 3, 4), ("cm", 2, 1), ("dcc", 8, 128),
    ("en", 1, 1), ("swap", 1, 0), ("strobe", 1, 0), ("wclk", 1, 0), ("prdata", 16, 0), ("pslverr", 1, 0),
]
WIDTH = sum(width for _, width, _ in OUTPUTS)


class ResetError(Exception):
    pass


def expected_bits():
    return "".join(format(value, f"0{width}b") for _, width, value in OUTPUTS)


def bit_names():
    return [f"{name}[{width - 1 - index}]" if width > 1 else name
            for name, width, _ in OUTPUTS for index in range(width)]


def parse(text):
    """(release time, [(time, bits)]) from the testbench's reset case, in ps."""
    release, samples = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "release":
            if release is not None or len(words) != 2 or not words[1].isdigit():
                raise ResetError(f"unreadable release line: {line!r}")
            release = int(words[1])
        elif words[0] == "outputs":
            bits = "".join(words[2:])
            if not words[1].isdigit() or len(words) != 2 + len(OUTPUTS) or len(bits) != WIDTH \
                    or set(bits) - set("01xzXZ"):
                raise ResetError(f"unreadable outputs line: {line!r}")
            samples.append((int(words[1]), bits.lower()))
    if release is None:
        raise ResetError("the run never released reset")
    if not samples or samples[0][0] != 0:
        raise ResetError("the outputs were not sampled at time zero")
    if not any(time < release for time, _ in samples) or not any(time >= release for time, _ in samples):
        raise ResetError("the outputs were not sampled both under reset and after it")
    return release, samples


def check(release, samples):
    """Bits checked, unknown at any time, and wrong while reset is held."""
    expected = expected_bits()
    unknown, wrong = set(), set()
    for time, bits in samples:
        for index, bit in enumerate(bits):
            if bit in "xz":
                unknown.add(index)
            elif time < release and bit != expected[index]:
                wrong.add(index)
    return WIDTH, unknown, wrong


def main():
    if not IMAGE.is_file():
        raise ResetError(f"missing {IMAGE}; run make logic_rtl")
    done = subprocess.run(["vvp", "-n", str(IMAGE), "+case=reset"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ResetError(f"vvp exited with {done.returncode}: {done.stderr.strip()}")
    release, samples = parse(done.stdout)
    checked, unknown, wrong = check(release, samples)
    names = bit_names()
    for label, found in (("unknown", unknown), ("not at the reset value", wrong)):
        if found:
            print(f"{label}: {' '.join(names[index] for index in sorted(found))}")
    held = sum(time < release for time, _ in samples)
    print(f"samples under reset, from 0 to {release} ps: {held}; after release: {len(samples) - held}")
    print(f"outputs_checked = {checked}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"wrong_outputs = {len(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
