#!/usr/bin/env python3
# Stand-in for signoff sim

import os
import sys
from pathlib import Path

mode = os.environ.get("PEAK_SUPPLY_STUB", "ok")
out = Path(sys.argv[sys.argv.index("--out") + 1])
print("stub:", " ".join(sys.argv[1:]))

# Answer as the mode asks
if mode == "crash":
    print("Traceback (most recent call last):")
    sys.exit(2)
if mode == "silent":
    sys.exit(1)
(out / "spec").mkdir(parents=True, exist_ok=True)
(out / "spec/values.csv").write_text((Path(__file__).parent / "values.csv").read_text())
if mode == "broken":
    print("drivers ff temp=-40.0 vdd=2.0: 1 of 2 runs failed: ngspice stopped")
print("Not a sign-off. Extracted netlists; runs in", out / "spec")
sys.exit(1)
