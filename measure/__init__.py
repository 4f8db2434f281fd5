"""bodytied-biasgen measurement code: the figures the benches print, from ngspice's raw files.

No function here returns a number it could not measure: it raises MeasureError, saying why.
"""


class MeasureError(Exception):
    """A measurement could not be made from the data given (missing, truncated, garbled or
    out-of-range input, an unsettled plateau, or a fit too noisy to trust)."""


__all__ = ["MeasureError"]
