import argparse
import csv
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "durbridge.toml"
DOUBLED = "wfac=2.0"
SUFFIX = "_wire2x"


class MarginError(ValueError):
    """A row or a figure could not be read."""


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    corners: tuple
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    def margin(self, value):
        """Distance inside the limit; negative where the row misses."""
        if self.minimum is not None and self.maximum is not None:
            return min(value - self.minimum, self.maximum - value)
        if self.minimum is not None:
            return value - self.minimum
        return self.maximum - value

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return " and ".join(parts) + f" {self.unit}"


@dataclass(frozen=True)
class Figure:
    value: float
    corner: str
    run: str


# CONFIGURATION

def read_config(path):
    """Every [[spec]] row of a configuration and the files it includes, and its corners."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no configuration {path}")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    specs, corners = [], [corner["name"] for corner in config.get("corner", [])]
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        more, more_corners = read_config(ROOT / name)
        specs += more
        corners += more_corners
    return specs + config.get("spec", []), corners


def base_rows(path=CONFIG):
    """The rows at the estimated wire loads, by name; the doubled-load rows of the
    configuration repeat one of them."""
    specs, corners = read_config(path)
    rows = {}
    for spec in specs:
        if spec.get("at") or spec["name"].endswith(SUFFIX):
            continue
        if "min" not in spec and "max" not in spec:
            raise MarginError(f"row {spec['name']} has no limit")
        rows[spec["name"]] = Row(spec["name"], spec.get("unit", ""), tuple(spec.get("corners", corners)),
                                 spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    return rows


# FIGURES

def read_values(path, run):
    """{(row, corner, doubled): Figure} from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no figures in {path}")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} is not a table of row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"unparsed value in {path}: {line}") from None
            words = line["where"].split()
            if not words or any(word != DOUBLED for word in words[1:]):
                raise MarginError(f"unparsed place in {path}: {line['where']!r}")
            doubled = DOUBLED in words[1:]
            name = line["row"]
            if name.endswith(SUFFIX):
                name, doubled = name[:-len(SUFFIX)], True
            figures[(name, words[0], doubled)] = Figure(value, words[0], run)
    return figures


def worst(row, figures, doubled):
    """The figure with the least margin over the row's corners at one wire load, and the
    corners that have no figure."""
    found = [figures[(row.name, corner, doubled)] for corner in row.corners
             if (row.name, corner, doubled) in figures]
    missing = [corner for corner in row.corners if (row.name, corner, doubled) not in figures]
    if not found:
        return None, missing
    return min(found, key=lambda figure: row.margin(figure.value)), missing


# DOCUMENT

def cell(row, figure, missing):
    if figure is None:
        return "not run"
    text = f"{figure.value:.4g} at {figure.corner}, margin {row.margin(figure.value):+.3g}"
    if missing:
        text += f" (not run at {', '.join(missing)})"
    return text


def table(rows, figures):
    lines = ["   * - Row", "     - Limit", "     - Estimated wire loads", "     - Doubled wire loads",
             "     - Runs"]
    for row in rows.values():
        single, single_missing = worst(row, figures, False)
        double, double_missing = worst(row, figures, True)
        runs = sorted({figure.run for figure in (single, double) if figure is not None})
        lines += [f"   * - ``{row.name}``{' (stretch)' if row.stretch else ''}",
                  f"     - {row.limit}",
                  f"     - {cell(row, single, single_missing)}",
                  f"     - {cell(row, double, double_missing)}",
                  f"     - {'; '.join(runs) if runs else 'none'}"]
    return lines


def document(rows, figures, sources):
    header = [
        ".. Generated by durbridge/margins.py (make margins) from the figures of the runs named",
        "   below; edit the generator or rerun it, not this file.",
        "",
        "Margins",
        "=======",
        "",
        "Each row of the specification and of the project's own configuration, at the estimated",
        "wire loads and with every wire load doubled (``wfac = 2``). A figure is the worst over",
        "the row's corners, with its margin to the limit (negative where the row misses). Every",
        "figure is from the schematic with estimated wire loads; none is from an extracted layout.",
        "A later run named below takes the place of an earlier one for the same row and corner.",
        "The crossed corners run outside this table (``make crossed``); the design notes give",
        "their figures, and ``signoff/pending`` the one that misses. The lane and the model on",
        "the second channel run outside this table too (``make channel2``), and",
        "the note *Second channel* holds their figures.",
        "",
        "Runs:",
        "",
        *[f"* {run}" for run, _ in sources],
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    return "\n".join(header + table(rows, figures)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin table at both wire loads")
    parser.add_argument("--run", nargs=2, action="append", metavar=("NAME", "VALUES_CSV"), required=True,
                        help="a run's name and the values.csv that signoff wrote for it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    figures = {}
    for name, path in args.run:
        figures.update(read_values(path, name))
    Path(args.out).write_text(document(base_rows(args.config), figures, args.run))


if __name__ == "__main__":
    main()
