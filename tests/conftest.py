"""Shared fixtures: the repository root, the ipmarg CLI, and one cell characterization per session."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
FULL = dict(corners="tt,ss,ff,sf,fs", temps="-40,27,125")


def ipmarg(*args, env=None, cwd=ROOT, check=False, timeout=3600):
    """Run the installed CLI as a user would; returns CompletedProcess (text)."""
    e = dict(os.environ)
    e.update(env or {})
    proc = subprocess.run([sys.executable, "-m", "ipmarg.cli", *map(str, args)], cwd=cwd, env=e,
                          capture_output=True, text=True, timeout=timeout)
    if check and proc.returncode != 0:
        raise AssertionError(f"ipmarg {' '.join(map(str, args))} exited {proc.returncode}:\n{proc.stdout}\n{proc.stderr}")
    return proc


@pytest.fixture(scope="session")
def cell_results(tmp_path_factory):
    """The bitcell over the full corner matrix at 0.9 and 1.2 V (the supplies the spec rows use)."""
    out = tmp_path_factory.mktemp("cell")
    ipmarg("cell", "cells/bit6t.yaml", "--corners", FULL["corners"], "--temp", FULL["temps"], "--vdd", "0.9,1.2",
           "--out", out, "--no-plots", check=True)
    return out
