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
def cell_results(short_forms):
    """The bitcell over the full corner matrix at 0.9 and 1.2 V (the supplies the spec rows use): the CI short form
    `cell` (the same `ipmarg cell` command; one run in CI, not one for the list and another for the tests). The
    folder holding <out>/cell/results.csv."""
    short_forms("cell")
    return short_forms.out


@pytest.fixture(scope="session")
def short_forms(tmp_path_factory):
    """Rows of the CI short forms (ipmarg/shortforms.py), so that a spec-row bench runs once in CI, not once for
    the unmet list and again for its test: the folder `.ci/run` filled before the tests (IPMARG_SHORT_RESULTS),
    or a fresh one in which a step runs on first use. `short_forms(step)` -> list of result-row dicts."""
    from ipmarg import results, shortforms
    d = os.environ.get("IPMARG_SHORT_RESULTS")
    out = Path(d) if d else tmp_path_factory.mktemp("short_forms")

    def rows(step: str, command: str | None = None, expect_rows: bool = True) -> list[dict]:
        shortforms.ensure(out, step)
        if not expect_rows:          # a step that writes files, not result rows (an extraction)
            return []
        df = results.load_all(out / (command or step))
        assert len(df), f"short form {step} wrote no rows under {out / (command or step)}"
        return df.to_dict("records")
    rows.out = out      # the folder itself, for a step that writes files (its log: <out>/logs/<step>.log)
    return rows
