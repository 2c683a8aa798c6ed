"""Bitstream mean and supply power from ngspice transient output."""

from pathlib import Path

import numpy as np

SAMPLE_PHASE = 0.75


def read_wrdata(path, columns):
    """Time and the saved vectors of an ngspice wrdata file written without wr_singlescale.

    ngspice writes a time column before each vector, so a line holds 2 * columns numbers.
    Returns (time, values) with values shaped (columns, points).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no run output at {path}")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise ValueError(f"{path}:{number}: garbled line, {len(words)} fields where {2 * columns} belong")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")

    data = np.array(rows).T
    times, values = data[0::2], data[1::2]
    if not np.all(times == times[0]):
        raise ValueError(f"{path}: the time columns disagree")
    return times[0], values


def _check_trace(time, values, name):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError(f"{name}: time and values must be matching 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: NaN or infinite value in the trace")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return time, values


def bits(time, bs, clock_period, t0, first_cycle, last_cycle, *, threshold):
    """Decisions of cycles first_cycle to last_cycle (counted from 1) as +1 and -1.

    Cycle k starts on the rising clock edge at t0 + (k - 1) * clock_period. BS moves after the
    falling edge at half a period, so each cycle is sampled at SAMPLE_PHASE of the period.
    """
    time, bs = _check_trace(time, bs, "bitstream")
    if clock_period <= 0 or not 1 <= first_cycle <= last_cycle:
        raise ValueError("bitstream: need a positive clock period and 1 <= first_cycle <= last_cycle")

    cycles = np.arange(first_cycle, last_cycle + 1)
    instants = t0 + (cycles - 1 + SAMPLE_PHASE) * clock_period
    if instants[0] < time[0]:
        raise ValueError(f"bitstream: data start at {time[0]:.4g} s, after the first sample at {instants[0]:.4g} s")
    if instants[-1] > time[-1]:
        raise ValueError(f"bitstream: run cut short, data end at {time[-1]:.4g} s before cycle {last_cycle} "
                         f"is sampled at {instants[-1]:.4g} s")

    values = np.where(np.interp(instants, time, bs) > threshold, 1.0, -1.0)
    if np.all(values == values[0]):
        raise ValueError(f"bitstream: stuck at {values[0]:+.0f} over cycles {first_cycle} to {last_cycle}")
    return values


def bitstream_mean(time, bs, clock_period, t0, first_cycle=33, last_cycle=288, *, threshold):
    """Mean of the bitstream on a +1/-1 scale over cycles first_cycle to last_cycle (counted from 1)."""
    return float(bits(time, bs, clock_period, t0, first_cycle, last_cycle, threshold=threshold).mean())


def supply_power(time, current, vdd, t_start, t_stop, *, drawn_sign):
    """Mean supply power in mW over t_start to t_stop, by trapezoids on the simulator's own steps.

    drawn_sign is +1 when current is already the current drawn from the supply, or -1 for the
    current through an ngspice voltage source (i(vdd)), which is negative while it delivers.
    """
    time, current = _check_trace(time, current, "supply")
    if drawn_sign not in (1, -1):
        raise ValueError(f"supply: drawn_sign must be +1 or -1, not {drawn_sign!r}")
    if not t_start < t_stop:
        raise ValueError("supply: the window is empty")
    if t_start < time[0]:
        raise ValueError(f"supply: data start at {time[0]:.4g} s, after the window opens at {t_start:.4g} s")
    if t_stop > time[-1]:
        raise ValueError(f"supply: run cut short, data end at {time[-1]:.4g} s before {t_stop:.4g} s")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    drawn = drawn_sign * np.interp(points, time, current)
    mean = np.sum(np.diff(points) * (drawn[1:] + drawn[:-1]) / 2) / (t_stop - t_start)

    # a circuit that returns charge to its supply points to a wrong drawn_sign
    if mean <= 0:
        raise ValueError(f"supply: mean drawn current is {mean:.4g} A, check drawn_sign")
    return float(mean * vdd * 1e3)


def cycle_means(time, values, clock_period, t0, cycles):
    """Mean of a trace over each whole clock cycle 1 to cycles, by trapezoids, so switching ripple drops out."""
    time, values = _check_trace(time, values, "cycle means")
    edges = t0 + np.arange(cycles + 1) * clock_period
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError(f"cycle means: data span {time[0]:.4g} s to {time[-1]:.4g} s, "
                         f"cycles 1 to {cycles} span {edges[0]:.4g} s to {edges[-1]:.4g} s")
    points = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    level = np.interp(points, time, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(points) * (level[1:] + level[:-1]) / 2)))
    return np.diff(np.interp(edges, points, area)) / clock_period


def settle_cycles(time, traces, clock_period, t0, cycles, tolerance, tail=8):
    """Cycles until every trace's cycle mean stays within tolerance of its mean over the last tail cycles.

    Returns the number of the last cycle that misses, the slowest trace deciding; 0 when none does.
    """
    if not 0 < tail < cycles:
        raise ValueError("settle: need 0 < tail < cycles")
    worst = 0
    for values in traces:
        means = cycle_means(time, values, clock_period, t0, cycles)
        final = means[-tail:].mean()
        missed = np.flatnonzero(np.abs(means - final) > tolerance)
        if missed.size and missed[-1] >= cycles - tail:
            raise ValueError(f"settle: still moving in the last {tail} cycles")
        worst = max(worst, int(missed[-1]) + 1 if missed.size else 0)
    return worst


def headroom(time, traces, vdd, t_start, t_stop):
    """Least distance in V from any trace to either rail (0 and vdd) over t_start to t_stop."""
    if len(traces) == 0:
        raise ValueError("headroom: no traces")
    if not t_start < t_stop:
        raise ValueError("headroom: the window is empty")
    least = np.inf
    for values in traces:
        time_checked, values = _check_trace(time, values, "headroom")
        if t_start < time_checked[0]:
            raise ValueError(f"headroom: data start at {time_checked[0]:.4g} s, after the window opens at {t_start:.4g} s")
        if t_stop > time_checked[-1]:
            raise ValueError(f"headroom: run cut short, data end at {time_checked[-1]:.4g} s before {t_stop:.4g} s")
        inside = (time_checked > t_start) & (time_checked < t_stop)
        points = np.concatenate(([t_start], time_checked[inside], [t_stop]))
        level = np.interp(points, time_checked, values)
        least = min(least, float(np.min(np.minimum(level, vdd - level))))
    return least
