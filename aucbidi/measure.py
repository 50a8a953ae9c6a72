"""Lane waveform measurements."""

import math
import resource
from fractions import Fraction
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or bit stream that cannot give a trustworthy figure."""


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} samples, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} holds a non-finite value at index {index}")
    return array


def _time(t):
    time = _array("time", t, minimum=2)
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"time is not strictly increasing at index {index + 1} "
            f"({time[index]:.6e} then {time[index + 1]:.6e})"
        )
    return time


def _trace(t, v):
    time = _time(t)
    values = _array("values", v, minimum=2)
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} samples but values have {values.size}")
    return time, values


def _bits(name, values):
    array = _array(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _steps(steps):
    integer = isinstance(steps, (int, np.integer)) and not isinstance(steps, bool)
    if not integer or steps < 2 or steps % 2:
        raise MeasureError(f"steps must be an even integer of at least 2, got {steps!r}")
    return int(steps)


def _unit_interval(ui):
    if not (isinstance(ui, (int, float, np.floating)) and math.isfinite(ui) and ui > 0):
        raise MeasureError(f"ui must be a positive time, got {ui!r}")
    return float(ui)


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, with the scale under 'time'.
    When names are given, each must be present in the file.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Split header and rows
    lines = text.rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    rows = lines[1:]

    # Check header names
    if _is_number(header[0]):
        raise MeasureError(f"{path} has no header line; write it with set wr_vecnames")
    if header[0].lower() != "time":
        raise MeasureError(f"{path} scale is {header[0]!r}, expected 'time'")
    if len(set(header)) != len(header):
        raise MeasureError(
            f"{path} repeats a vector name; write it with set wr_singlescale"
        )
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data lines, needs at least 2")

    # Parse every row
    table = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} fields, expected {len(header)}"
            )
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if not np.all(np.isfinite(table[number - 2])):
            raise MeasureError(f"{path} line {number} holds a non-finite value")

    # Name the columns
    data = {"time": table[:, 0].copy()}
    data.update((name, table[:, column].copy()) for column, name in enumerate(header) if column)

    # Check time order
    try:
        _time(data["time"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # Check requested vectors
    missing = [name for name in names or () if name not in data]
    if missing:
        raise MeasureError(
            f"{path} lacks {', '.join(missing)}; it holds {', '.join(header)}"
        )
    return data


def crossings(t, v, level=0.0, direction="rise"):
    """Return the linearly interpolated times where v crosses level.

    A run of samples lying exactly on the level counts once, at the middle
    of the run, and only when the signal leaves on the other side.
    """
    time, values = _trace(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")
    if not math.isfinite(level):
        raise MeasureError(f"level must be finite, got {level!r}")

    # Find sign changes between nonzero samples
    offset = values - level
    sign = np.sign(offset)
    nonzero = np.flatnonzero(sign)
    if nonzero.size < 2:
        return np.empty(0)
    before = nonzero[:-1]
    after = nonzero[1:]
    change = sign[before] != sign[after]
    before = before[change]
    after = after[change]

    # Keep the requested edges
    rising = sign[after] > 0
    if direction == "rise":
        before, after = before[rising], after[rising]
    elif direction == "fall":
        before, after = before[~rising], after[~rising]

    # Interpolate adjacent pairs
    times = np.empty(before.size)
    adjacent = after == before + 1
    first, second = before[adjacent], after[adjacent]
    fraction = offset[first] / (offset[first] - offset[second])
    times[adjacent] = time[first] + fraction * (time[second] - time[first])

    # Centre runs on the level
    times[~adjacent] = 0.5 * (time[before[~adjacent] + 1] + time[after[~adjacent] - 1])
    return times


def sample(t, v, instants):
    """Return v linearly interpolated at the instants, all inside the record."""
    time, values = _trace(t, v)
    points = _array("instants", instants)
    outside = (points < time[0]) | (points > time[-1])
    if np.any(outside):
        index = int(np.flatnonzero(outside)[0])
        raise MeasureError(
            f"instant {points[index]:.6e} lies outside the record "
            f"{time[0]:.6e} to {time[-1]:.6e}"
        )
    return np.interp(points, time, values)


def decide(values, threshold=0.0):
    """Return 1 where a value lies above the threshold, else 0."""
    array = _array("values", values)
    if not math.isfinite(threshold):
        raise MeasureError(f"threshold must be finite, got {threshold!r}")
    return (array > threshold).astype(int)


def align(sent, received, max_lag, min_overlap=32):
    """Find the lag L at which received[k] best matches sent[k - L].

    A positive lag means the received stream runs late. Each lag 0..max_lag
    is scored by its error fraction over the overlap. An inverted match is
    never taken as correct. Returns (lag, errors, compared) for the best lag.
    A tie between lags at the best fraction with errors leaves the alignment
    undecided and fails.
    Two lags with no errors at all are the same alignment of a periodic
    pattern, and the smaller lag is returned.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_lag = _count("max_lag", max_lag, minimum=0)
    min_overlap = _count("min_overlap", min_overlap, minimum=1)

    # Score every lag
    scores = []
    for lag in range(max_lag + 1):
        compared = min(received.size, sent.size + lag) - lag
        if compared < min_overlap:
            raise MeasureError(
                f"lag {lag} overlaps {max(compared, 0)} bits, needs at least {min_overlap}"
            )
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        scores.append((lag, errors, compared))

    # Pick the lowest error fraction
    best = min(scores, key=lambda score: Fraction(score[1], score[2]))
    ties = [score for score in scores if score[1] * best[2] == best[1] * score[2]]
    if best[1] > 0 and len(ties) > 1:
        lags = ", ".join(str(score[0]) for score in ties)
        raise MeasureError(
            f"alignment undecided: lags {lags} tie at {best[1]} errors in {best[2]} bits"
        )
    return best


def eye_height(values, bits):
    """Return the inner eye opening, min of the ones less max of the zeros."""
    array = _array("values", values)
    bits = _bits("bits", bits)
    if array.size != bits.size:
        raise MeasureError(f"{array.size} values but {bits.size} bits")
    ones = array[bits == 1]
    zeros = array[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye height needs at least one 1 and one 0")
    return float(ones.min() - zeros.max())


def eye_width(t, v, instants, bits, ui, steps=64):
    """Return (width, centre) in UI of the open eye around the instants.

    All instants move together over offsets from -ui/2 to +ui/2. The width
    is the contiguous open span through offset 0, with its edges interpolated
    between grid points, and cut at the ends of the sweep. The centre is that
    span's middle, positive when the eye centre lies later than the instants.
    When offset 0 is closed the width is 0 and the centre is that of the
    widest open span, or NaN when the eye is closed at every offset.
    """
    time, values = _trace(t, v)
    ui = _unit_interval(ui)
    steps = _steps(steps)
    points = _array("instants", instants)
    bits = _bits("bits", bits)
    if points.size != bits.size:
        raise MeasureError(f"{points.size} instants but {bits.size} bits")

    # Sweep the sampling offset
    offsets = (np.arange(steps + 1) / steps - 0.5) * ui
    heights = np.array(
        [eye_height(sample(time, values, points + offset), bits) for offset in offsets]
    )
    opened = heights > 0

    # Interpolate span edges
    spacing = ui / steps

    def span(left, right):
        start = offsets[left]
        if left > 0:
            start -= spacing * heights[left] / (heights[left] - heights[left - 1])
        stop = offsets[right]
        if right < steps:
            stop += spacing * heights[right] / (heights[right] - heights[right + 1])
        return start, stop

    # Walk out from offset 0
    middle = steps // 2
    if opened[middle]:
        left = middle
        while left > 0 and opened[left - 1]:
            left -= 1
        right = middle
        while right < steps and opened[right + 1]:
            right += 1
        start, stop = span(left, right)
        return (stop - start) / ui, 0.5 * (start + stop) / ui

    # Locate the widest open span
    widest = None
    index = 0
    while index <= steps:
        if opened[index]:
            right = index
            while right < steps and opened[right + 1]:
                right += 1
            start, stop = span(index, right)
            if widest is None or stop - start > widest[1] - widest[0]:
                widest = (start, stop)
            index = right + 1
        else:
            index += 1
    if widest is None:
        return 0.0, math.nan
    return 0.0, 0.5 * (widest[0] + widest[1]) / ui


def residual_echo(t, v, instants):
    """Return the largest magnitude of v at the instants."""
    return float(np.max(np.abs(sample(t, v, instants))))


def residual_echo_all_phases(t, v, instants, ui, steps=64):
    """Return the worst residual echo over steps phases spanning one UI."""
    time, values = _trace(t, v)
    ui = _unit_interval(ui)
    steps = _steps(steps)
    points = _array("instants", instants)
    offsets = (np.arange(steps) / steps - 0.5) * ui
    return float(max(residual_echo(time, values, points + offset) for offset in offsets))


def energy_per_bit(t, supplies, t_start, t_stop, bits, weights=None):
    """Return (joules per bit, weighted power per group in W) over a window.

    Each supply group maps to (voltage, current), where the voltage is a
    number or an array and the current is positive out of the source into the
    circuit. ngspice reports a source current positive into its plus node, so
    negate i(vdd) before passing it. A group with negative power fails.
    """
    time = _time(t)
    if not supplies:
        raise MeasureError("no supply groups given")
    bits = _count("bits", bits, minimum=1)
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_stop > t_start):
        raise MeasureError(f"window {t_start!r} to {t_stop!r} is empty or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6e} to {t_stop:.6e} lies outside the record "
            f"{time[0]:.6e} to {time[-1]:.6e}"
        )

    # Resolve group weights
    weights = dict(weights or {})
    unknown = sorted(set(weights) - set(supplies))
    if unknown:
        raise MeasureError(f"weights name unknown groups: {', '.join(unknown)}")

    # Clip the record to the window
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))

    # Integrate each group
    powers = {}
    for group, entry in supplies.items():
        try:
            voltage, current = entry
            voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
        except (TypeError, ValueError):
            raise MeasureError(
                f"group {group} must be (voltage, current) matching the time samples"
            ) from None
        voltage = _array(f"group {group} voltage", voltage)
        current = _array(f"group {group} current", current)
        if current.size != time.size:
            raise MeasureError(
                f"group {group} current has {current.size} samples, time has {time.size}"
            )
        weight = weights.get(group, 1.0)
        if not (isinstance(weight, (int, float)) and math.isfinite(weight) and weight >= 0):
            raise MeasureError(f"group {group} weight must be finite and non-negative")
        power = np.interp(window, time, voltage * current)
        energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)))
        if energy < 0:
            raise MeasureError(
                f"group {group} returns energy to its source; check the current sign"
            )
        powers[group] = weight * energy / (t_stop - t_start)

    total = sum(powers.values()) * (t_stop - t_start)
    return total / bits, powers
