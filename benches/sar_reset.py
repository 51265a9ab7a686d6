#!/usr/bin/env python3
"""Reset test: sar_cal's outputs must never be unknown once reset has been asserted."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sar_bench import ROOT, main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("sar_reset", ROOT / "benches" / "sar_reset.sv"))
