import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOST = ROOT / "build/rtl/code_host.vvp"

# Taps of the block benches that need the pads' swing, which run before the model and
# can't read its choice: the architecture's estimate with the peak current held (Q = 3,
# P = 18 at the 3.5 mA tail code).
BLOCK_PRE_CODE = 3
BLOCK_POST_CODE = 18
BLOCK_TAIL_CODE = 3

PRE_UNITS = 7
POST_UNITS = 19

# group sizes in units, by enable bit
GROUPS = {"pre": [1, 2, 4], "post": [1, 2, 4, 8, 4]}

# Largest tail code for each total of pre and post units, from the peak current budget
# (5.9 mA over 32 + Q + P units).
PEAK_TAIL = [(15, 4), (22, 3), (26, 2)]

# register field widths, wider than the taps' ranges so that the logic sees a count too large
WRITE_BITS = {"pre": 4, "post": 5, "tail": 3, "cm": 2, "dcc": 8}

FIELDS = {"pre": 3, "post": 5, "tail": 3, "cm": 2, "dcc": 8, "en": 1}
PINS = [f"{name}{i}" if width > 1 else name for name, width in FIELDS.items() for i in range(width)]
LINE = re.compile(r"^codes pre=([01xz]{3}) post=([01xz]{5}) tail=([01xz]{3}) cm=([01xz]{2}) "
                  r"dcc=([01xz]{8}) en=([01xz])$")


class CodeError(RuntimeError):
    """The logic run failed, refused a write or left a code bit unknown."""


def peak_tail(pre, post):
    """The largest tail code whose peak, 32 + pre + post units, stays within the budget."""
    for total, code in PEAK_TAIL:
        if pre + post <= total:
            return code
    raise CodeError(f"no tail code holds the peak with {pre} pre and {post} post units")


# files for the deck benches: name -> register writes
DECK_SETS = {
    "reset": {},
    "disabled": {"enable": 0},
    **{f"post{p}": {"post": p, "tail": peak_tail(0, p)} for p in range(POST_UNITS + 1)},
    **{f"pre{q}": {"pre": q, "tail": peak_tail(q, 0)} for q in range(PRE_UNITS + 1)},
    "full": {"pre": PRE_UNITS, "post": POST_UNITS, "tail": peak_tail(PRE_UNITS, POST_UNITS)},
    **{f"cm{c}": {"cm": c} for c in range(4)},
    **{f"dcc{c}": {"dcc": c} for c in (0, 64, 90, 108, 128, 192, 255)},
}


def levels(pre=None, post=None, tail=None, cm=None, dcc=None, enable=None, host=HOST):
    """{pin: 0 or 1} on the code outputs after reset and the given register writes.

    pre and post are unit counts. FFE is written when either tap or the tail is given,
    and the fields left out keep their reset values.
    """
    host = Path(host)
    if not host.is_file():
        raise CodeError(f"missing {host}; run make rtl")
    given = {name: int(value) for name, value in
             [("pre", pre), ("post", post), ("tail", tail), ("cm", cm), ("dcc", dcc), ("enable", enable)]
             if value is not None}
    for name, value in given.items():
        if name in WRITE_BITS and not 0 <= value < 1 << WRITE_BITS[name]:
            raise CodeError(f"{name} = {value} does not fit its {WRITE_BITS[name]}-bit field")
    args = [f"+{name}={value}" for name, value in given.items()]
    proc = subprocess.run(["vvp", "-n", str(host), *args], capture_output=True, text=True)
    if proc.returncode != 0:
        raise CodeError(f"vvp exited with {proc.returncode}: {proc.stderr.strip()}")
    return parse(proc.stdout)


def parse(text):
    """The code pins from the host's one 'codes' line."""
    if any(line.strip() == "refused" for line in text.splitlines()):
        raise CodeError("the logic refused the write (pslverr)")
    found = [LINE.match(line.strip()) for line in text.splitlines() if line.startswith("codes")]
    if len(found) != 1 or found[0] is None:
        raise CodeError(f"expected one codes line, got: {text.strip()!r}")
    result = {}
    for (name, width), bits in zip(FIELDS.items(), found[0].groups()):
        if set(bits) - {"0", "1"}:
            raise CodeError(f"{name} is unknown: {bits}")
        for i in range(width):
            pin = f"{name}{i}" if width > 1 else name
            result[pin] = int(bits[width - 1 - i])
    return result


def value(result, name):
    """A field's value from the pins, as a check of what the logic wrote."""
    width = FIELDS[name]
    if width == 1:
        return result[name]
    return sum(result[f"{name}{i}"] << i for i in range(width))


def units(result, tap):
    """Units that a tap's group enables turn on."""
    return sum(size * result[f"{tap}{i}"] for i, size in enumerate(GROUPS[tap]))


def sources(result, high="{vdd}", prefix="vcode_"):
    """One voltage source a code pin, at 0 or at high."""
    if set(result) != set(PINS):
        raise CodeError(f"code pins missing: {sorted(set(PINS) - set(result))}")
    return [f"{prefix}{pin} {pin} 0 {high if result[pin] else 0}" for pin in PINS]


def write_deck_sets(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, writes in DECK_SETS.items():
        result = levels(**writes)
        text = [f"* code levels from the logic after reset and {writes or 'no write'}",
                "* generated by durbridge/codes.py from an Icarus run of the RTL", *sources(result)]
        (folder / f"{name}.sp").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    try:
        write_deck_sets(parser.parse_args().out)
    except CodeError as error:
        sys.exit(f"codes: {error}")
