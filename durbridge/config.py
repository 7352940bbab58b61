import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "durbridge.toml"
DOUBLED = "_wire2x"


class ConfigError(ValueError):
    """The configuration or a file that it includes is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    corners: tuple
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    at: str = ""  # "wfac=2.0" for a row run away from the corner's own parameters
    about: str = ""
    locked: bool = False  # from an included file, the specification's lock

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def base(self):
        return self.name[:-len(DOUBLED)] if self.at and self.name.endswith(DOUBLED) else self.name

    def where(self, corner):
        return f"{corner} {self.at}" if self.at else corner

    def margin(self, value):
        """Distance inside the limit, negative where the figure misses."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.minimum is not None:
            return f"≥ {self.minimum:g} {self.unit}"
        return f"≤ {self.maximum:g} {self.unit}"


# FILES

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def tables(path, root, seen=()):
    """The [[spec]] tables with their lock flag and the [[corner]] tables of a configuration,
    those of its included files first."""
    path = Path(path)
    if path.resolve() in seen:
        raise ConfigError(f"{path} includes itself")
    config = load_toml(path)
    include = config.get("include") or []
    names = [include] if isinstance(include, str) else include
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{path}: include must name files")
    specs, corners = [], []
    for name in names:
        more_specs, more_corners = tables(Path(root) / name, root, (*seen, path.resolve()))
        specs += [(spec, True, where) for spec, _, where in more_specs]
        corners += more_corners
    for key in ("spec", "corner"):
        if not isinstance(config.get(key, []), list):
            raise ConfigError(f"{path}: {key} must be an array of tables")
    specs += [(spec, False, path) for spec in config.get("spec", [])]
    corners += [(corner, path) for corner in config.get("corner", [])]
    return specs, corners


# ROWS AND CORNERS

def text(spec, key, where, default=None):
    value = spec.get(key, default)
    if not isinstance(value, str):
        raise ConfigError(f"{where}: {key} must be a string, not {value!r}")
    return value


def limit(spec, key, where):
    value = spec.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, numbers.Real)):
        raise ConfigError(f"{where}: {key} must be a number, not {value!r}")
    return None if value is None else float(value)


def read_corners(found):
    corners = {}
    for corner, path in found:
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise ConfigError(f"{path}: a corner has no name")
        if name in corners:
            raise ConfigError(f"{path}: corner {name} is given twice")
        if not isinstance(corner.get("params", {}), dict):
            raise ConfigError(f"{path}: params of corner {name} must be a table")
        corners[name] = corner
    return corners


def read_row(spec, locked, path, corners):
    if not isinstance(spec, dict):
        raise ConfigError(f"{path}: a spec entry is not a table")
    if "name" not in spec or "figure" not in spec:
        missing = "name" if "name" not in spec else "figure"
        raise ConfigError(f"a row of {path} has no {missing}")
    name = text(spec, "name", path)
    where = f"{path}: row {name}"
    figure = text(spec, "figure", where)
    if "." not in figure:
        raise ConfigError(f"{where}: figure {figure!r} is not bench.name")
    minimum, maximum = limit(spec, "min", where), limit(spec, "max", where)
    if minimum is None and maximum is None:
        raise ConfigError(f"row {name} has no limit")
    row_corners = spec.get("corners", list(corners))
    if not isinstance(row_corners, list) or not all(isinstance(corner, str) for corner in row_corners):
        raise ConfigError(f"{where}: corners must be a list of names")
    unknown = [corner for corner in row_corners if corner not in corners]
    if unknown:
        raise ConfigError(f"row {name} names unknown corners {unknown}")
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise ConfigError(f"{where}: at must be a table")
    stretch = spec.get("stretch", False)
    if not isinstance(stretch, bool):
        raise ConfigError(f"{where}: stretch must be true or false")
    return Row(name, figure, text(spec, "unit", where, ""), tuple(row_corners), minimum, maximum, stretch,
               " ".join(f"{key}={value}" for key, value in sorted(at.items())), text(spec, "about", where, ""),
               locked)


def read(path=CONFIG, root=ROOT):
    """Every row by name in the order of the configuration, its included files first, and the
    corners as {name: corner table}."""
    specs, found = tables(path, root)
    corners = read_corners(found)
    if not corners:
        raise ConfigError(f"{path} and its includes name no corner")
    rows = {}
    for spec, locked, where in specs:
        row = read_row(spec, locked, where, corners)
        if row.name in rows:
            raise ConfigError(f"row {row.name} is given twice")
        rows[row.name] = row
    return rows, corners
