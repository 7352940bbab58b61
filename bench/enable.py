#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge.lane import Plan, main
from lane import DCC_CODE, POST_CODE

if __name__ == "__main__":
    main(Plan(post_code=POST_CODE, dcc_code=DCC_CODE, cycle_enable=True))
