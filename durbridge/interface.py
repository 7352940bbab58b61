import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET = ROOT / "spice" / "interface.sp"

NAMES = ["clkrx_slow", "clkrx_fast", "clk2out_load",
         "d_early_slow", "d_late_slow", "d_early_fast", "d_late_fast"]
SCALE = {"p": 1e-12, "f": 1e-15}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(-?\d+(?:\.\d+)?)([pf])\s*$", re.IGNORECASE)
UNIT = {"clk2out_load": "f"}


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    """When d may change at the slice pins, from the clk2p edge, and the clkrx delay, s."""
    early: float
    late: float
    clkrx: float

    @property
    def middle(self):
        return (self.early + self.late) / 2


def read(path=BUDGET):
    """The budget's numbers in seconds and farads. Every line is a comment, blank or one
    .param of a known name with its unit suffix; each name must appear exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing interface budget {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAM.match(text)
        if not match:
            raise BudgetError(f"{path.name}:{number}: unreadable line {line!r}")
        name, value, unit = match.group(1).lower(), float(match.group(2)), match.group(3).lower()
        if name not in NAMES:
            raise BudgetError(f"{path.name}:{number}: unknown name {name}")
        if name in values:
            raise BudgetError(f"{path.name}:{number}: {name} given twice")
        if unit != UNIT.get(name, "p"):
            raise BudgetError(f"{path.name}:{number}: {name} in the wrong unit")
        values[name] = value * SCALE[unit]
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BudgetError(f"{path.name} lacks {', '.join(missing)}")
    for side in ("slow", "fast"):
        if not values[f"d_early_{side}"] < values[f"d_late_{side}"]:
            raise BudgetError(f"{path.name}: the {side} window closes before it opens")
        if values[f"clkrx_{side}"] < 0:
            raise BudgetError(f"{path.name}: clkrx_{side} is negative")
    if values["clk2out_load"] <= 0:
        raise BudgetError(f"{path.name}: clk2out_load is not positive")
    return values


def window(budget, process):
    """The window at a corner of process ss (the slow numbers), ff (the fast) or tt (the
    middle of the two, edge by edge)."""
    slow = Window(budget["d_early_slow"], budget["d_late_slow"], budget["clkrx_slow"])
    fast = Window(budget["d_early_fast"], budget["d_late_fast"], budget["clkrx_fast"])
    if process == "ss":
        return slow
    if process == "ff":
        return fast
    if process == "tt":
        return Window((slow.early + fast.early) / 2, (slow.late + fast.late) / 2, (slow.clkrx + fast.clkrx) / 2)
    raise BudgetError(f"no window for process {process!r}")


def lane_change(budget, process):
    """When the lane's d changes after the clk2p edge: the late edge at ss, the early edge at
    ff and the middle of the window at tt. Returns (that time, the clkrx delay of the window)."""
    edges = window(budget, process)
    at = {"ss": edges.late, "ff": edges.early, "tt": edges.middle}[process]
    return at, edges.clkrx
