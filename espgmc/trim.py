"""Production trim of the corner frequency: successive approximation on two test tones."""

import math
import numbers
from dataclasses import dataclass

HALF_POWER_DB = -10.0 * math.log10(2.0)
BITS = 5
HIGH_TONE_HZ = 50e6
LOW_TONE_HZ = 10e6


@dataclass(frozen=True)
class Step:
    code: int
    ratio_db: float
    kept: bool


def _magnitude(value, name):
    if not isinstance(value, numbers.Number):
        raise ValueError(f"{name} gain {value!r} is not a number")
    magnitude = abs(complex(value))
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise ValueError(f"{name} gain {value!r} is not a positive finite magnitude")
    return magnitude


def ratio_db(gains):
    """|H(high tone)| / |H(low tone)| in dB from the pair (high, low)."""
    try:
        high, low = gains
    except (TypeError, ValueError):
        raise ValueError(f"expected the gains at the two tones, got {gains!r}") from None
    return 20.0 * math.log10(_magnitude(high, "high tone") / _magnitude(low, "low tone"))


def successive_approximation(gains_at, bits=BITS, target_db=HALF_POWER_DB):
    """Code from `bits` trials, MSB first; `gains_at(code)` returns the gains at the two tones.

    A higher code adds capacitance and lowers the corner, so a trial bit is kept while the
    ratio at the trial code stays at or above the target.
    """
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        ratio = ratio_db(gains_at(trial))
        kept = ratio >= target_db
        if kept:
            code = trial
        steps.append(Step(trial, ratio, kept))
    return code, steps


def _corner(value, code):
    if not isinstance(value, numbers.Real):
        raise ValueError(f"corner at code {code} is {value!r}, not a frequency")
    corner = float(value)
    if not math.isfinite(corner) or corner <= 0:
        raise ValueError(f"corner at code {code} is {corner!r}, not a positive frequency")
    return corner


def _falls(visited):
    corners = [visited[code] for code in sorted(visited)]
    return all(lower > upper for lower, upper in zip(corners, corners[1:]))


def nearest_code_search(corner_at, codes=32, target=50e6):
    """Code whose corner `corner_at(code)` is nearest the target, from few visits.

    Returns the code and the corners visited, by code. The corner must fall with code. Where
    the visited corners do not, every code is visited and the nearest of all is returned.
    """
    visited = {}

    def corner(code):
        if code not in visited:
            visited[code] = _corner(corner_at(code), code)
        return visited[code]

    # both ends first, so that a corner rising with code is seen
    low, high = 0, codes - 1
    corner(low)
    if corner(high) >= target:
        low = high
    elif corner(low) < target:
        high = low

    # 1/fc is nearly linear in code, so interpolate; bisect after a step that did not halve
    interpolate = True
    while high - low > 1:
        width = high - low
        if interpolate:
            slope = (1 / corner(high) - 1 / corner(low)) / width
            guess = low + math.floor((1 / target - 1 / corner(low)) / slope + 0.5)
        else:
            guess = (low + high) // 2
        guess = min(max(guess, low + 1), high - 1)
        if corner(guess) >= target:
            low = guess
        else:
            high = guess
        interpolate = not interpolate or 2 * (high - low) <= width

    if not _falls(visited):
        for code in range(codes):
            corner(code)
        return min(range(codes), key=lambda code: abs(visited[code] - target)), dict(sorted(visited.items()))
    nearest = min((low, high), key=lambda code: (abs(visited[code] - target), code))
    return nearest, dict(sorted(visited.items()))
