"""Waveform measurements of the lane: edges, levels at the sampling instant, eye, energy and
phase-detector updates from the integrating truth table."""
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("waveform missing or of unequal length")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform has non-finite values or time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level; edge is 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Values at the given instants, linearly interpolated; instants must lie in the run."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def eye_height(levels, bits):
    """Worst one less worst zero: smallest level of a one minus largest level of a zero."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size == 0:
        raise MeasureError("levels and bits missing or of unequal length")
    ones = levels[bits == 1]
    zeros = levels[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def full_levels(levels, bits):
    """Mean level of full ones and full zeros (both neighbours equal to the bit)."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size < 3:
        raise MeasureError("levels and bits missing or of unequal length")
    middle = bits[1:-1]
    full = (bits[:-2] == middle) & (bits[2:] == middle)
    ones = levels[1:-1][full & (middle == 1)]
    zeros = levels[1:-1][full & (middle == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("no full ones or no full zeros")
    return float(ones.mean()), float(zeros.mean())


def side_levels(levels, bits):
    """Mean magnitude of bits whose earlier neighbour alone differs, and of bits whose
    later neighbour alone differs."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size < 3:
        raise MeasureError("levels and bits missing or of unequal length")
    middle = bits[1:-1]
    magnitude = np.abs(levels[1:-1])
    early = (bits[:-2] != middle) & (bits[2:] == middle)
    late = (bits[:-2] == middle) & (bits[2:] != middle)
    if not early.any() or not late.any():
        raise MeasureError("no bits with a transition on one side")
    return float(magnitude[early].mean()), float(magnitude[late].mean())


def window_offset_ps(levels, bits, window_ps):
    """Estimated offset of the window centre from the bit centre, late positive.

    A late window takes charge from the later neighbour, so the bits whose later neighbour
    differs lose level: offset = (window / 2) * (early-side level - late-side level) / V0.
    """
    one, zero = full_levels(levels, bits)
    full = (one - zero) / 2
    if full <= 0:
        raise MeasureError("full-bit level is not positive")
    early, late = side_levels(levels, bits)
    return float(window_ps / 2 * (early - late) / full)


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply between start and stop, from the current out of its
    positive terminal (ngspice's i(V) is negative when the source delivers power)."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy interval outside the waveform")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current)
    return float(volts * np.trapezoid(drawn, grid))


LATE_ROWS = {(0, 0, 1, 1, 0), (0, 1, 1, 0, 1), (1, 0, 0, 0, 1), (1, 1, 0, 1, 0)}
EARLY_ROWS = {(1, 0, 0, 0, 1), (0, 0, 1, 1, 0), (1, 1, 0, 1, 0), (0, 1, 1, 0, 1)}


def error_bits(positive, negative):
    """E = Errp xor Errn, where Errp = (v > +Vref) is the +error sampler's output and
    Errn = (v < -Vref) is the inverse of the -error sampler's output."""
    positive = np.asarray(positive, dtype=int)
    negative = np.asarray(negative, dtype=int)
    if positive.shape != negative.shape:
        raise MeasureError("error samples of unequal length")
    return positive ^ (1 - negative)


def pd_updates(data, errors):
    """Early and late updates of the integrating Mueller-Muller truth table.

    LATE from (D(n-1), D(n), D(n+1), E(n-1), E(n)), EARLY from (D(n-2), D(n-1), D(n),
    E(n-1), E(n)). Returns (early, late) counts over n = 2 .. len-2.
    """
    data = [int(bit) for bit in data]
    errors = [int(bit) for bit in errors]
    if len(data) != len(errors) or len(data) < 4:
        raise MeasureError("data and error samples missing or of unequal length")
    if any(bit not in (0, 1) for bit in data + errors):
        raise MeasureError("samples must be 0 or 1")
    early = late = 0
    for n in range(2, len(data) - 1):
        pair = (errors[n - 1], errors[n])
        if (data[n - 1], data[n], data[n + 1]) + pair in LATE_ROWS:
            late += 1
        if (data[n - 2], data[n - 1], data[n]) + pair in EARLY_ROWS:
            early += 1
    return early, late


def pd_figures(runs):
    """Worst update rate and worst share of right updates over the offset runs.

    Each run is (early, late, bits, direction) with direction 'early' when the data lie late
    of the window (the clock is early, so EARLY updates point back to the centre) and
    'late' when the data lie early.
    """
    if not runs:
        raise MeasureError("no phase-detector runs")
    rates = []
    shares = []
    for early, late, bits, direction in runs:
        if bits <= 0:
            raise MeasureError("run with no bits")
        if direction not in ("early", "late"):
            raise MeasureError(f"unknown direction {direction!r}")
        right, wrong = (early, late) if direction == "early" else (late, early)
        rates.append((early + late) / bits)
        shares.append(100.0 * right / (right + wrong) if right + wrong else 0.0)
    return min(rates), min(shares)


def threshold(levels, decisions):
    """Level at which a sampler's decision turns from 0 to 1, from pairs of (level, decision).

    The threshold is placed mid-way in the gap that best separates the zeros below from the
    ones above (the mean of such gaps where several tie); returns (threshold, misplaced), where misplaced counts the decisions on the
    wrong side of it (a noisy or history-dependent sampler)."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size < 4 or levels.shape != decisions.shape:
        raise MeasureError("levels and decisions missing or of unequal length")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasureError("decisions must be 0 or 1")
    if decisions.all() or not decisions.any():
        raise MeasureError("the sweep never crosses the threshold")
    order = np.argsort(levels)
    ranked = levels[order]
    bits = decisions[order]
    # misplaced decisions for a cut after position k: ones below plus zeros above
    ones_below = np.concatenate([[0], np.cumsum(bits)])
    zeros_above = np.concatenate([np.cumsum((1 - bits)[::-1])[::-1], [0]])
    wrong = ones_below + zeros_above
    best = np.nonzero(wrong == wrong.min())[0]
    if best[0] == 0 or best[-1] == ranked.size:
        raise MeasureError("the sweep does not reach both sides of the threshold")
    # tied cuts (a misplaced decision near the threshold): take the middle of them
    middles = (ranked[best - 1] + ranked[best]) / 2
    return float(middles.mean()), int(wrong.min())
