import math
import numbers

from . import tech


def nanometres(name, value, minimum=None, rule=None):
    """A length in um as integer nm on the grid; ValueError that names the parameter and the rule otherwise."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a length in um")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % tech.GRID:
        raise ValueError(f"{name}: {value} um is off the {tech.GRID} nm grid")
    if minimum is not None and nm < minimum:
        raise ValueError(f"{name}: {value} um is below {minimum / 1000:g} um ({rule})")
    return nm


def count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < minimum:
        raise ValueError(f"{name}: {value} is below {minimum}")
    return int(value)


def choice(name, value, allowed):
    if value not in allowed:
        raise ValueError(f"{name}: {value!r} is not one of {', '.join(allowed)}")
    return value


def snap(value):
    """Round down to the grid."""
    return value // tech.GRID * tech.GRID
