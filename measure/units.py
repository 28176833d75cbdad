import re

from .waveform import MeasureError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", re.I)


def value(text):
    """A SPICE-style number such as 20n, 2.4p, 10meg or 1e-6."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match[1]) * SCALES[match[2].lower()]
