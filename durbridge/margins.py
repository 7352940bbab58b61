import argparse
import csv
import subprocess
from dataclasses import dataclass
from pathlib import Path

from durbridge import config
from durbridge.config import ConfigError

ROOT = config.ROOT
CONFIG = config.CONFIG
DOUBLED = "wfac=2.0"
SUFFIX = config.DOUBLED


class MarginError(ValueError):
    """A row, a figure or the commit of a run could not be read."""


@dataclass(frozen=True)
class Figure:
    value: float
    corner: str
    run: str


# CONFIGURATION

def base_rows(path=CONFIG, root=ROOT):
    """The rows at the estimated wire loads, by name; the doubled-load rows of the
    configuration repeat one of them."""
    try:
        rows, _ = config.read(path, root)
    except ConfigError as error:
        raise MarginError(str(error)) from None
    return {name: row for name, row in rows.items() if not row.at and not name.endswith(SUFFIX)}


# COMMIT OF A RUN

def git(folder, *args):
    try:
        done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MarginError(f"git failed in {folder}: {error}") from None
    if done.returncode != 0:
        raise MarginError(f"{folder} is in no git checkout: {done.stderr.strip()}")
    return done.stdout


def run_commit(folder):
    """The HEAD of the git checkout that holds a run folder, whose tracked files must be
    unmodified."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"no run folder {folder}")
    head = git(folder, "rev-parse", "--verify", "HEAD").strip()
    changed = git(folder, "status", "--porcelain", "--untracked-files=no").splitlines()
    if changed:
        files = ", ".join(line[3:] for line in changed)
        raise MarginError(f"the checkout of {folder} has modified tracked files ({files}), so its runs "
                          f"are of no commit")
    return head


def check_run(run, checkout=ROOT):
    """The commit of a signoff output folder, which must be the HEAD of this checkout."""
    run = Path(run)
    if not (run / "spec" / "values.csv").is_file():
        raise MarginError(f"{run} holds no spec/values.csv; give the output folder of signoff run")
    commit, head = run_commit(run), run_commit(checkout)
    if commit != head:
        raise MarginError(f"{run} is a run of {commit[:12]}, and this checkout is at {head[:12]}; "
                          f"check out {commit[:12]} or give a run of {head[:12]}")
    return commit


def one_commit(commits):
    """The commit that every run shares, given as {run name: commit}."""
    found = sorted(set(commits.values()))
    if len(found) != 1:
        runs = "; ".join(f"{name} of {commit[:12]}" for name, commit in commits.items())
        raise MarginError(f"the runs are of {len(found)} commits ({runs}); margins need runs of one commit")
    return found[0]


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


def document(rows, figures, commits):
    commit = one_commit(commits)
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
        "",
        f"Every run is of commit ``{commit}``,",
        "and no checkout that held one had a modified tracked file. The crossed corners and the",
        "second channel run outside this table (``make crossed`` and ``make channel2``), and the",
        "design notes give their figures.",
        "",
        "Runs:",
        "",
        *[f"* {run} (commit ``{commits[run]}``)" for run in commits],
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    return "\n".join(header + table(rows, figures)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin table at both wire loads")
    parser.add_argument("--run", nargs=2, action="append", metavar=("NAME", "VALUES_CSV"),
                        help="a run's name and the values.csv that signoff wrote for it")
    parser.add_argument("--check", metavar="RUN", help="only check that a signoff output folder is a run of this "
                        "checkout's HEAD, which has no modified tracked file")
    parser.add_argument("--out")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    if args.check:
        print(f"{args.check} is a run of {check_run(args.check)}")
        return
    if not args.run or not args.out:
        parser.error("give --run NAME VALUES_CSV at least once and --out, or --check RUN")
    figures, commits = {}, {}
    for name, path in args.run:
        if name in commits:
            raise MarginError(f"run {name} is given twice")
        figures.update(read_values(path, name))
        commits[name] = run_commit(Path(path).parent)
    Path(args.out).write_text(document(base_rows(args.config), figures, commits))


if __name__ == "__main__":
    try:
        main()
    except MarginError as error:
        raise SystemExit(f"margins failed: {error}")
