#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from durbridge import duty  # noqa: E402


def read_records(path):
    if not path.is_file():
        return {}
    records = {}
    for line in path.read_text().splitlines():
        entry = json.loads(line)
        records[entry.pop("case")] = entry
    return records


def describe(name, entry):
    trips = entry.get("trips")
    if trips is None:
        return ""
    text = (f"{name}: 1010 trips {trips['1010'][0]} and {trips['1010'][1]}, "
            f"0101 trips {trips['0101'][0]} and {trips['0101'][1]}, code {entry['dcc_code']}")
    if not entry["failed"]:
        text += f", pad {entry['pad_ps']:+.2f} ps"
    return text + (", flagged" if entry["failed"] else "")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.jsonl").unlink(missing_ok=True)
    cases = duty.run_cases(folder)
    records = read_records(folder / "cases.jsonl")

    for name, entry in records.items():
        if line := describe(name, entry):
            print(line)
    print()
    for name, passed, message in cases:
        print(f"{'pass' if passed else 'FAIL'} {name}" + ("" if passed else f": {message.splitlines()[0]}"))
    print(f"tests = {len(cases)}")
    print(f"failures = {sum(not passed for _, passed, _ in cases)}")


if __name__ == "__main__":
    try:
        main()
    except (duty.DutyError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
