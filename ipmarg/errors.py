"""One exception type: the CLI prints its message as one line and exits non-zero."""


class IpmargError(Exception):
    """A user-facing error: bad input, missing PDK or tool, or a simulation that did not converge."""

    exit_code = 2


class SimulationError(IpmargError):
    """ngspice failed or did not converge."""

    exit_code = 3
