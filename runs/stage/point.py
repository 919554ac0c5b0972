#!/usr/bin/env python3
"""One sensitivity point of tools/sens.py (steady bench, store preset 1.0 V, 10 uA) at SIGNOFF_POWER dBm."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from tools import sens  # noqa: E402

power = float(os.environ.get("SIGNOFF_POWER", "-10"))
workdir = Path(os.environ["SIGNOFF_DIR"])
sens.run_point(Path.cwd(), workdir, power)
log = (workdir / f"p{power:+.2f}" / "point.log").read_text()
for line in log.splitlines():
    if re.match(r"^\w+\s*=\s*[-+0-9.eE]+\s*$", line):
        print(line)
