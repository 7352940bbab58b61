#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import measure, padterm, spice
from lane import POST_CODE

# the lane's code and the code at which the clock path's own bench zeroes dmain
DCC_CODES = (90, 108)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SystemExit("padterm: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    try:
        result = padterm.run(header, cells, folder, vdd, POST_CODE, DCC_CODES)
    except (padterm.PadTermError, spice.SimulationError, measure.MeasureError) as error:
        print(f"padterm: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
