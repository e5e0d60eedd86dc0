"""Post scripts and command benches that turn simulator output into figures.

Each deck bench writes its waveforms with ngspice's wrdata, the stress command
bench writes a binary raw file, and a function here reads them and prints `name = value` lines for signoff. Anything that cannot
be read or decided raises MeasureError, and the command exits non-zero, so a
broken run is never reported as a figure.
"""


class MeasureError(RuntimeError):
    """Simulator output that is missing, empty, garbled or undecidable."""
