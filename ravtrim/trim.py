"""Shunt trim search on the ZVS flag"""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

LOWEST_CODE = 0
HIGHEST_CODE = 15
RESET_CODE = 8
PROBES = (8, 5, 11, 2, 14, 0)
CALL_LIMIT = 8
NO_MARGIN = "no code reaches ZVS with margin"


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int | None
    untrimmed_flag: bool
    readings: dict = field(default_factory=dict)
    window: tuple | None = None
    candidates: list = field(default_factory=list)
    calls: int = 0
    note: str = ""


def _flag(code, value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, numbers.Integral) and value in (0, 1):
        return bool(value)
    raise TrimError(f"code {code}: flag {value!r} is not 0, 1 or a bool")


def _current(code, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: supply current {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: supply current is {value}")

    # A current of zero or below means a dead supply or the source's own sign
    # convention, and either would turn the choice of code the wrong way.
    if value <= 0.0:
        raise TrimError(f"code {code}: supply current {value!r} A is not positive")
    return value


def _unpack(code, reading):
    if reading is None:
        raise TrimError(f"code {code}: measurement is missing (None)")
    if isinstance(reading, (tuple, list)):
        if len(reading) != 2:
            raise TrimError(f"code {code}: measurement {reading!r} is not (flag, supply_current)")
        return reading
    if hasattr(reading, "flag") or hasattr(reading, "supply_current"):
        # Refuse a run made at another code, such as a stale folder
        returned = getattr(reading, "code", code)
        if returned != code:
            raise TrimError(f"code {code}: measurement is of code {returned!r}")
        try:
            return reading.flag, reading.supply_current
        except AttributeError as error:
            raise TrimError(f"code {code}: measurement lacks a field ({error})") from None
    raise TrimError(f"code {code}: measurement {reading!r} is not (flag, supply_current)")


def _check_contiguous(values):
    low_codes = [code for code, (flag, _) in values.items() if not flag]
    if not low_codes:
        return
    bottom, top = min(low_codes), max(low_codes)
    between = sorted(code for code, (flag, _) in values.items() if flag and bottom < code < top)
    if between:
        raise TrimError(f"low codes are not contiguous: code {between[0]} reads high "
                        f"between low codes {bottom} and {top}")


class Readings:
    """Flag and supply current by code, at most CALL_LIMIT calls of measure"""

    def __init__(self, measure):
        self.measure = measure
        self.values = {}

    @property
    def calls(self):
        return len(self.values)

    def read(self, code):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
                or not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise TrimError(f"code {code!r} is not a whole number from {LOWEST_CODE} to {HIGHEST_CODE}")
        code = int(code)
        if code in self.values:
            return self.values[code]
        if self.calls >= CALL_LIMIT:
            raise TrimError(f"code {code}: the {CALL_LIMIT} measurements are spent")
        flag, current = _unpack(code, self.measure(code))
        self.values[code] = (_flag(code, flag), _current(code, current))
        _check_contiguous(self.values)
        return self.values[code]


def _least(readings, candidates):
    # least current, an exact tie to the lower code
    return min(candidates, key=lambda candidate: (readings.values[candidate][1], candidate))


def _open_sides(readings, bottom, top):
    """Sides of the low run [bottom, top] whose unread codes could still win

    The supply current is taken to fall and then rise at most once across the
    window, which a current that falls or rises steadily with code also does.
    Past a code that draws more than the best candidate read, the current can
    only go on rising, so no unread code beyond it can win, even on a tie.
    """
    candidates = range(bottom, top)
    best = readings.values[_least(readings, candidates)][1] if candidates else math.inf
    sides = []
    if top < HIGHEST_CODE and top + 1 not in readings.values and readings.values[top][1] <= best:
        sides.append(+1)
    if bottom > LOWEST_CODE and bottom - 1 not in readings.values and readings.values[bottom][1] <= best:
        sides.append(-1)
    return sides


def _downhill(readings, bottom, top, sides):
    """Side to read next: toward the lower current read so far"""
    if len(sides) == 1:
        return sides[0]
    values = readings.values
    if bottom < top:
        # a flat current ties, and a tie goes to the lower code
        return -1 if values[bottom][1] <= values[top][1] else +1

    # One low code alone gives no slope, so the nearest high code read sets
    # the first step. This only orders the reads and rules out no code.
    others = [code for code in values if code != bottom]
    if others:
        nearest = min(others, key=lambda code: (abs(code - bottom), code))
        slope = (values[nearest][1] - values[bottom][1]) * (nearest - bottom)
        if slope > 0:
            return -1
    return +1


def run_trim(measure):
    """Return the trim code found with measure(code) -> (flag, supply_current)"""
    readings = Readings(measure)

    def result(code, window=None, candidates=(), note=""):
        return TrimResult(code, readings.values[RESET_CODE][0], dict(readings.values), window,
                          list(candidates), readings.calls, note)

    # probe for a low code
    first = None
    for code in PROBES:
        if not readings.read(code)[0]:
            first = code
            break
    if first is None:
        probes = ", ".join(str(code) for code in PROBES)
        return result(None, note=f"{NO_MARGIN}: FLAG reads high at every probe ({probes})")

    # grow the low run toward the codes that can still win
    # Each read extends the run by one code on the side where the current read
    # so far falls, so the call limit, when it bites, falls on the side that
    # draws more.
    bottom = top = first
    note = ""
    while True:
        sides = _open_sides(readings, bottom, top)
        if not sides:
            break
        step = _downhill(readings, bottom, top, sides)
        code = top + 1 if step > 0 else bottom - 1
        if readings.calls >= CALL_LIMIT:
            unread = [f"above {top}" if side > 0 else f"below {bottom}" for side in sides]
            note = (f"codes {' and '.join(unread)} could still win but were not read because the "
                    f"{CALL_LIMIT} measurements were spent")
            break
        if readings.read(code)[0]:
            continue
        if step > 0:
            top = code
        else:
            bottom = code

    # keep low codes whose upper neighbour reads low
    candidates = list(range(bottom, top))
    if not candidates:
        above = "code 15 has no code above it" if top == HIGHEST_CODE else f"code {top + 1} reads high"
        note = f"{NO_MARGIN}: FLAG reads low at code {top} alone and {above}"
        return result(None, (bottom, top), candidates, note)

    # take the least supply current, an exact tie to the lower code
    return result(_least(readings, candidates), (bottom, top), candidates, note)
