"""Write results atomically: a temp file in the same folder, then rename, so a failed run never leaves
a half-written result in place of a good one."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path
from typing import Callable


def write_via(path: Path, writer: Callable[[Path], None]) -> None:
    """Call writer(tmp_path) then rename tmp_path onto path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + path.name + ".", suffix=path.suffix or ".tmp", dir=path.parent)
    os.close(fd)
    try:
        writer(Path(tmp))
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_text(path: Path, text: str) -> None:
    write_via(path, lambda p: p.write_text(text))


def write_json(path: Path, obj) -> None:
    write_text(path, json.dumps(obj, indent=1, sort_keys=False) + "\n")


def write_csv(path: Path, frame) -> None:
    """frame: a pandas DataFrame."""
    write_via(path, lambda p: frame.to_csv(p, index=False))


def save_figure(path: Path, fig) -> None:
    write_via(path, lambda p: fig.savefig(p, dpi=110, format="png"))
