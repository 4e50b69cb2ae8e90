"""Shunt trim search on the ZVS flag"""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

LOWEST_CODE = 0
HIGHEST_CODE = 15
RESET_CODE = 8
NO_TRIP = HIGHEST_CODE + 1
CALL_LIMIT = 7


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    edge: int
    untrimmed_flag: bool
    readings: dict = field(default_factory=dict)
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
    # convention, and either would turn the tie-break the wrong way.
    if value <= 0.0:
        raise TrimError(f"code {code}: supply current {value!r} A is not positive")
    return value


def _unpack(code, reading):
    if reading is None:
        raise TrimError(f"code {code}: measurement is missing (None)")
    if hasattr(reading, "flag") or hasattr(reading, "supply_current"):
        try:
            return reading.flag, reading.supply_current
        except AttributeError as error:
            raise TrimError(f"code {code}: measurement lacks a field ({error})") from None
    if isinstance(reading, (tuple, list)) and len(reading) == 2:
        return reading
    raise TrimError(f"code {code}: measurement {reading!r} is not (flag, supply_current)")


def _check_monotonic(readings):
    low_codes = [code for code, (flag, _) in readings.items() if not flag]
    high_codes = [code for code, (flag, _) in readings.items() if flag]
    if low_codes and high_codes and min(high_codes) < max(low_codes):
        raise TrimError(
            f"flag is not monotonic: high at code {min(high_codes)} "
            f"but low at code {max(low_codes)}"
        )


def run_trim(measure):
    """Return the trim code found with measure(code) -> (flag, supply_current)"""
    readings = {}

    def read(code):
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise TrimError(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
        if code in readings:
            return readings[code]
        if len(readings) >= CALL_LIMIT:
            raise TrimError(f"more than {CALL_LIMIT} measurements needed")
        flag, current = _unpack(code, measure(code))
        readings[code] = (_flag(code, flag), _current(code, current))
        _check_monotonic(readings)
        return readings[code]

    # Bisect for the edge
    # An edge of 16 stands for no trip. Probes that all read high need a fifth
    # at code 0, while probes that all read low have reached code 15 by the fourth.
    low, high = LOWEST_CODE, NO_TRIP
    while low < high:
        probe = (low + high) // 2
        flag, _ = read(probe)
        if flag:
            high = probe
        else:
            low = probe + 1
    edge = low
    untrimmed_flag = readings[RESET_CODE][0]

    # Handle the ends of the bank
    if edge == LOWEST_CODE:
        return TrimResult(LOWEST_CODE, edge, untrimmed_flag, readings, len(readings),
                          f"flag is high at every code, so code {LOWEST_CODE} is returned")
    if edge == NO_TRIP:
        return TrimResult(HIGHEST_CODE, edge, untrimmed_flag, readings, len(readings),
                          f"no code trips the flag, so code {HIGHEST_CODE} is returned")

    # Read the two codes below the edge
    # The search has always read edge - 1 low, so a candidate that reads high
    # fails the monotonic check inside read().
    candidates = [code for code in (edge - 1, edge - 2) if code >= LOWEST_CODE]
    for code in candidates:
        read(code)

    # Break the tie on supply current
    # An exact tie goes to the higher code because it sits nearer ZVS.
    code = min(candidates, key=lambda candidate: (readings[candidate][1], -candidate))
    return TrimResult(code, edge, untrimmed_flag, readings, len(readings))
