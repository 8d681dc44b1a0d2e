from dataclasses import dataclass

import ternary


class WaveformError(Exception):
    pass


# LEVELS IN % OF VDD

def midpoint(first, second):
    return (ternary.NOMINAL_PCT[first] + ternary.NOMINAL_PCT[second]) / 2


def third_level(start, final):
    (third,) = set(ternary.TRITS) - {start, final}
    return third


def in_band(percent, trit):
    return ternary.read_output(percent) == trit


def band_limits(trit):
    """Lowest and highest % of VDD inside a trit's output band; 0 and 2 are open towards their rails."""
    nominal = ternary.NOMINAL_PCT[trit]
    low = -float("inf") if trit == 0 else nominal - ternary.OUTPUT_BAND_PCT
    high = float("inf") if trit == 2 else nominal + ternary.OUTPUT_BAND_PCT
    return low, high


# CROSSINGS

def crossings(times, values, level):
    """Times at which the linear interpolation of the samples passes level, with +1 rising and -1 falling."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after or before > 0 >= after:
            span = times[k] - times[k - 1]
            found.append((times[k - 1] + span * before / (before - after), 1 if after > before else -1))
    return found


def last_crossing(times, values, level):
    found = crossings(times, values, level)
    return found[-1][0] if found else None


def window(times, values, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise WaveformError(f"the samples do not cover {start:.4g} to {stop:.4g} s")
    inner = [k for k, t in enumerate(times) if start < t < stop]

    def at(t):
        k = next(k for k in range(1, len(times)) if times[k] >= t)
        t0, t1 = times[k - 1], times[k]
        return values[k] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)

    return [start] + [times[k] for k in inner] + [stop], [at(start)] + [values[k] for k in inner] + [at(stop)]


def time_inside(times, values, trit, start, stop):
    """Time spent inside a trit's output band between start and stop, on the interpolated waveform."""
    low, high = band_limits(trit)
    total = 0.0
    t, v = window(times, values, start, stop)
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if a == b:
            inside = 1.0 if low <= a <= high else 0.0
        else:
            # Share of the segment, in its own parameter from 0 to 1, that lies inside the band
            ends = sorted(((low - a) / (b - a), (high - a) / (b - a)))
            inside = max(0.0, min(1.0, ends[1]) - max(0.0, ends[0]))
        total += inside * (t[k] - t[k - 1])
    return total


# TRANSITIONS

@dataclass
class Transition:
    start: int
    final: int
    # Threshold in % of VDD at which the output was timed, and when it last crossed it
    threshold_pct: float
    crossed_at: float
    # First time after which the output stays inside its final band
    settled_at: float
    slew: float
    passes_third: bool
    reversed: bool
    dwell: float


def transition(times, values, start, final, t0, t1):
    """Reads one output transition from start to final trit, between t0 (it still sits at start) and t1.

    The output passes the third level when it stays inside that level's output band for longer than it takes to
    move through the rest of its 20 to 80% swing, or when it turns back by more than the band's half width. Such a
    transition is timed at the last crossing of the midpoint next to its final level; every other one at the
    midpoint of its two levels, also at the last crossing.
    """
    if start == final:
        raise WaveformError("a transition needs two different levels")
    t, v = window(times, values, t0, t1)
    if not in_band(v[0], start):
        raise WaveformError(f"the output sits at {v[0]:.2f}% of VDD at {t0:.4g} s, outside the band of {start}")

    # Last entry into the final band, and last exit from the start band before it
    settled_at = settle_time(t, v, final, t0, t1)
    left_at = t[0]
    floor, ceiling = band_limits(start)
    for k in range(1, len(t)):
        if t[k - 1] >= settled_at:
            break
        if in_band(v[k - 1], start) and not in_band(v[k], start):
            edge = ceiling if v[k] > ceiling else floor
            left_at = t[k - 1] + (t[k] - t[k - 1]) * (edge - v[k - 1]) / (v[k] - v[k - 1])

    # Reversal: a retreat from the furthest point reached, once the output has left its start band
    sense = 1 if final > start else -1
    furthest = None
    reversed_ = False
    for value in window(t, v, left_at, settled_at)[1]:
        here = sense * value
        furthest = here if furthest is None else max(furthest, here)
        if furthest - here > ternary.OUTPUT_BAND_PCT:
            reversed_ = True

    # 20 to 80% of the swing, at the last crossings
    first, last = ternary.NOMINAL_PCT[start], ternary.NOMINAL_PCT[final]
    t20 = last_crossing(t, v, first + 0.2 * (last - first))
    t80 = last_crossing(t, v, first + 0.8 * (last - first))
    if t20 is None or t80 is None or t80 < t20:
        raise WaveformError("the output has no 20 to 80% edge in its window")
    slew = t80 - t20

    third = third_level(start, final)
    dwell = time_inside(t, v, third, left_at, settled_at) if settled_at > left_at else 0.0
    moving = slew - time_inside(t, v, third, t20, t80)
    passes_third = reversed_ or dwell > moving

    if not passes_third:
        threshold = midpoint(start, final)
        crossed = last_crossing(t, v, threshold)
    elif final == 1:
        candidates = [(last_crossing(t, v, midpoint(1, side)), midpoint(1, side)) for side in (0, 2)]
        crossed, threshold = max((c for c in candidates if c[0] is not None), default=(None, None))
    else:
        threshold = midpoint(final, 1)
        crossed = last_crossing(t, v, threshold)
    if crossed is None:
        raise WaveformError(f"the output never crosses {threshold}% of VDD")
    return Transition(start, final, threshold, crossed, settled_at, slew, passes_third, reversed_, dwell)


def settle_time(times, values, final, t0, t1):
    """First time after which the output stays inside the band of its final trit up to t1."""
    t, v = window(times, values, t0, t1)
    if not in_band(v[-1], final):
        raise WaveformError(f"the output has not settled in the band of {final} by {t1:.4g} s ({v[-1]:.2f}% of VDD)")
    low, high = band_limits(final)
    settled_at = t[0]
    for k in range(1, len(t)):
        if not in_band(v[k - 1], final) and in_band(v[k], final):
            edge = low if v[k - 1] < low else high
            settled_at = t[k - 1] + (t[k] - t[k - 1]) * (edge - v[k - 1]) / (v[k] - v[k - 1])
    return settled_at


def input_edge(times, values, start, final, t0, t1):
    """Last crossing of the midpoint of an input's two levels between t0 and t1."""
    t, v = window(times, values, t0, t1)
    crossed = last_crossing(t, v, midpoint(start, final))
    if crossed is None:
        raise WaveformError(f"the input never crosses {midpoint(start, final)}% of VDD between {t0:.4g} and {t1:.4g} s")
    return crossed
