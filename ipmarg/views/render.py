"""jinja2 rendering of ipmarg/templates/{lef,liberty,verilog}*.j2 (StrictUndefined: every name must be given)."""
from __future__ import annotations

from pathlib import Path

import jinja2

from ..errors import IpmargError

TEMPLATE_DIR = Path(__file__).resolve().parents[1] / "templates"
_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
_ENV.filters["f3"] = lambda x: f"{float(x):.3f}"
_ENV.filters["f4"] = lambda x: f"{float(x):.4f}"
_ENV.filters["g"] = lambda x: f"{float(x):.6g}"


def render(template: str, **ctx) -> str:
    try:
        return _ENV.get_template(template).render(**ctx)
    except jinja2.UndefinedError as exc:
        raise IpmargError(f"template {template}: {exc}") from None
