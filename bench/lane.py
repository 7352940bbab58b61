#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge.lane import Plan, main

# Post-cursor code from a sweep of this lane at tt (eleven codes from 0 to 15,
# DCC code 90): the eye height rose with every code run up to 15, so the lane
# writes 15 until the model chooses it. DCC code from this lane at tt against
# the 6 ps injected on the 8 GHz clock (codes 108, 90 and 126 left 4.2, 0.04
# and 8.3 ps at the pad), until the duty loop finds it.
POST_CODE = 15
DCC_CODE = 90

if __name__ == "__main__":
    main(Plan(post_code=POST_CODE, dcc_code=DCC_CODE))
