#!/usr/bin/env python3
"""Fails the views run when d_cosim did not run the RTL image."""

import os
import sys
from pathlib import Path

# ngspice only warns when the co-simulator's image is missing, wrong or already spent, and holds
# the outputs at 0
SIGNS = ("mismatched XSPICE/co-simulator", "can not be reused", "cannot be reused")


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"views: {log} is missing", file=sys.stderr)
        return 1
    lines = [line for line in log.read_text(errors="replace").splitlines() if any(sign in line for sign in SIGNS)]
    for line in lines:
        print(f"views: {line.strip()}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
