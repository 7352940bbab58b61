#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import bringup, codes, lane, measure, padterm, spice


def main():
    header, cells, folder, vdd = lane.environment()
    try:
        result = padterm.run(header, cells, folder, vdd, codes.BLOCK_POST_CODE, bringup.PAD_CODES,
                             pre_code=codes.BLOCK_PRE_CODE, tail_code=codes.BLOCK_TAIL_CODE)
    except (padterm.PadTermError, spice.SimulationError, measure.MeasureError, codes.CodeError) as error:
        print(f"padterm: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
