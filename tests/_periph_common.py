"""Shared helpers of the test_04_periph_* tests of the WL driver, precharge and write driver (not a test file)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def signoff(step: str, cell: str, out: Path) -> tuple[int, str]:
    """`python -m ipmarg.signoff drc|lvs --cell cell` as make runs it: (exit code, verdict line)."""
    proc = subprocess.run([sys.executable, "-m", "ipmarg.signoff", step, "--cell", cell, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1200)
    return proc.returncode, (proc.stdout + proc.stderr).strip()
