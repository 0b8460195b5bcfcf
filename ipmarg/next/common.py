"""What the issue-14 benches share."""
from __future__ import annotations

# Short form of the next-release benches (CI, `ipmarg periph --short`): typical, the slowest read (ss -40 C: Iread
# and WL edges worst) and the least stable read (fs 125 C: the 6T's read SNM worst). Three conditions instead of
# the periphery's six keep these benches at about a minute each on 2 cores.
NEXT_SHORT = {"tt": [27.0], "ss": [-40.0], "fs": [125.0]}


def conditions(ctx) -> list[tuple[str, list]]:
    """[(corner, temperatures)] of a BenchContext: the full matrix, or NEXT_SHORT for --short."""
    if ctx.pairs is not None:
        return [(c, list(t)) for c, t in NEXT_SHORT.items()]
    return [(c, list(ctx.temps)) for c in ctx.corners]
