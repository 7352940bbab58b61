#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge.lane import Plan, main

# Post-cursor code from a sweep of this lane at tt (codes 0 to 15), until the
# model chooses it. DCC code from the clock path's sweep at tt against the 6 ps
# injected on the 8 GHz clock, until the duty loop finds it.
POST_CODE = 8
DCC_CODE = 90

if __name__ == "__main__":
    main(Plan(post_code=POST_CODE, dcc_code=DCC_CODE))
