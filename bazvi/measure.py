"""Converter measurements"""

import numpy as np


class MeasureError(ValueError):
    """The waveform or sweep cannot give the figure."""


class NotStarted(MeasureError):
    """IOUT did not settle within the record; bound is the time from the supply crossing to the record's end."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def _arrays(*columns, least=3):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasureError(f"columns of unequal shape: {[array.shape for array in arrays]}")
    if arrays[0].size < least:
        raise MeasureError(f"{arrays[0].size} points, at least {least} needed")
    if not all(np.isfinite(array).all() for array in arrays):
        raise MeasureError("non-finite value in the data")
    return arrays


def _times(time):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time


def worst(figures):
    """The largest of named figures, as (name, value); refuses an empty or non-finite set."""
    if not figures:
        raise MeasureError("no figures to pick a worst from")
    if not all(np.isfinite(value) for value in figures.values()):
        raise MeasureError(f"non-finite figure among {sorted(figures)}")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])


def full_scale_error(low, high, full_scale):
    """Worst of |IOUT(1.0 V) + full scale| and |IOUT(2.0 V) - full scale|, as a share of full scale."""
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    return worst({"low": abs(low + full_scale), "high": abs(high - full_scale)})[1] / full_scale


def largest_change(reference, values):
    """Largest |value - reference| over the values."""
    return worst({key: abs(value - reference) for key, value in values.items()})[1]


def inl(vin, iout):
    """Largest deviation of IOUT from its least-squares line over the sweep."""
    vin, iout = _arrays(vin, iout)
    if np.ptp(vin) == 0:
        raise MeasureError("the sweep has a single input value")
    slope, offset = np.polyfit(vin, iout, 1)
    return float(np.max(np.abs(iout - (slope * vin + offset))))


def settling_time(time, signal, edge, tolerance=0.005, settled_share=0.8):
    """Time from the source edge until the signal stays within tolerance of the step's final change.

    The final value is the last sample; the signal must have settled within the first settled_share of the
    window after the edge, so that the end of the window is a plateau.
    """
    time, signal = _arrays(time, signal)
    _times(time)
    if not time[0] < edge < time[-1]:
        raise MeasureError(f"edge at {edge} s outside the window {time[0]} to {time[-1]} s")
    initial = float(np.interp(edge, time, signal))
    final = float(signal[-1])
    change = final - initial
    if change == 0:
        raise MeasureError("the signal did not move")
    after = time >= edge
    outside = np.abs(signal - final) > tolerance * abs(change)
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last + 1 >= time.size:
        raise MeasureError("the signal is outside the band at the end of the window")
    # Interpolate the last exit from the band
    band = tolerance * abs(change)
    before, inside = abs(signal[last] - final), abs(signal[last + 1] - final)
    share = (before - band) / (before - inside) if before != inside else 1.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    settled = crossing - edge
    if settled > settled_share * (time[-1] - edge):
        raise MeasureError(f"settled {settled:.3g} s after the edge, too near the window's end to call it settled")
    return max(0.0, float(settled))


def tracking_error(time, vin, iout, gain, centre, period, delays=(0.0, 2e-6), points=401):
    """Largest |IOUT(t) - gain (VIN(t - d) - centre)| over the last period, with d fitted in delays.

    Returns (error, delay).
    """
    time, vin, iout = _arrays(time, vin, iout)
    _times(time)
    start = time[-1] - period
    if start - delays[1] < time[0]:
        raise MeasureError("the record is shorter than one period plus the longest delay")
    window = time >= start
    best = None
    for delay in np.linspace(delays[0], delays[1], points):
        ideal = gain * (np.interp(time[window] - delay, time, vin) - centre)
        error = float(np.max(np.abs(iout[window] - ideal)))
        if best is None or error < best[0]:
            best = (error, float(delay))
    return best


def _whole_periods(time, period, points):
    """Uniform grid over the whole periods after the first, as (grid, count of periods)."""
    if not period > 0:
        raise MeasureError("the period must be positive")
    if points < 2 or points & (points - 1):
        raise MeasureError(f"{points} points per record is not a power of two")
    count = int(np.floor((time[-1] - time[0]) / period - 1 + 1e-6))
    if count < 1:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) / period:.4f} periods, at least 2 needed")
    start = time[0] + period
    # Refuse a coarse record, since interpolating it would add its own distortion
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, start + count * period)), time.size - 1)
    step = float(np.max(np.diff(time[first:last + 1])))
    if step > period / 100:
        raise MeasureError(f"the record's step of {step:.3g} s exceeds a hundredth of the period")
    grid = start + np.arange(points) * (count * period / points)
    return grid, count


def tracking_residue(time, vin, iout, period, centre, least_gain, delays=(0.0, 2e-6), points=4096, steps=201):
    """Largest |IOUT(t) - g (VIN(t - d) - centre) - c| over the whole periods after the first, with g, c, d fitted.

    g and c are least-squares at each d, and d in delays minimises the rms residue. A fitted gain below
    least_gain means that IOUT does not follow VIN, and is refused. Returns (residue, gain, offset, delay).
    """
    time, vin, iout = _arrays(time, vin, iout)
    _times(time)
    grid, _ = _whole_periods(time, period, points)
    if grid[0] - delays[1] < time[0]:
        raise MeasureError("the first period is shorter than the longest delay")
    current = np.interp(grid, time, iout)

    # Fit gain and offset at one delay
    def fit(delay):
        drive = np.interp(grid - delay, time, vin) - centre
        if np.ptp(drive) == 0:
            raise MeasureError("VIN does not move")
        basis = np.column_stack([drive, np.ones_like(drive)])
        (gain, offset), *_ = np.linalg.lstsq(basis, current, rcond=None)
        residue = current - gain * drive - offset
        return float(np.sqrt(np.mean(residue ** 2))), float(gain), float(offset), residue

    # Scan the delays, then narrow the best bracket by golden sections
    scan = np.linspace(delays[0], delays[1], steps)
    best = int(np.argmin([fit(delay)[0] for delay in scan]))
    low, high = scan[max(best - 1, 0)], scan[min(best + 1, steps - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    while high - low > 1e-12:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(left)[0] <= fit(right)[0]:
            high = right
        else:
            low = left
    delay = (low + high) / 2
    _, gain, offset, residue = fit(delay)
    if not gain >= least_gain:
        raise MeasureError(f"fitted gain {gain:.4g} is below {least_gain:.4g}: IOUT does not follow VIN")
    return float(np.max(np.abs(residue))), gain, offset, float(delay)


def harmonic_distortion(time, signal, period, points=4096, harmonics=10):
    """THD of the signal in dB over harmonics 2 to harmonics, with H2 and H3 in dBc.

    The whole periods after the first are resampled on a uniform grid, so that harmonic k of a record
    of M periods falls in bin k M. Returns (thd, h2, h3).
    """
    time, signal = _arrays(time, signal)
    _times(time)
    grid, count = _whole_periods(time, period, points)
    if harmonics < 3 or harmonics * count >= points // 2:
        raise MeasureError(f"harmonic {harmonics} of {count} periods does not fit below {points // 2} bins")
    # Read the bins at multiples of the period count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))
    levels = spectrum[count * np.arange(1, harmonics + 1)]
    fundamental = levels[0]
    # Refuse a record whose power lies off the fundamental, since its period is wrong or it has no signal
    if not fundamental ** 2 > 0.5 * np.sum(spectrum[1:] ** 2):
        raise MeasureError("the fundamental carries under half the power: wrong period or no signal")
    share = levels[1:] / fundamental
    thd = 10 * np.log10(np.sum(share ** 2))
    return float(thd), float(20 * np.log10(share[0])), float(20 * np.log10(share[1]))


def start_time(time, vdd, iout, floor, crossing=0.97, band=0.01, settled_share=0.8):
    """Time from VDD crossing a share of its final value until IOUT stays within band of its settled value."""
    time, vdd, iout = _arrays(time, vdd, iout)
    _times(time)
    final_vdd = float(vdd[-1])
    above = np.nonzero(vdd >= crossing * final_vdd)[0]
    if final_vdd <= 0 or above.size == 0:
        raise MeasureError("the supply never rose")
    ready = time[above[0]]
    bound = float(time[-1] - ready)
    settled = float(iout[-1])
    if settled <= floor:
        raise NotStarted(f"IOUT ends at {settled:.4g} A, not above {floor:.4g} A", bound)
    outside = np.nonzero((np.abs(iout - settled) > band * abs(settled)) & (time >= ready))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise NotStarted("IOUT is outside the band at the end of the record", bound)
    done = time[last + 1]
    if done - ready > settled_share * bound:
        raise NotStarted("IOUT settled too near the end of the record to call it settled", bound)
    return float(done - ready)


def _time_mean(time, signal):
    """Mean of a signal over its own samples by the trapezoid rule, since the record's steps are uneven."""
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def settled_value(time, signal, span):
    """Mean of the signal over the last span of the record."""
    time, signal = _arrays(time, signal, least=2)
    _times(time)
    if not span > 0:
        raise MeasureError("the settled span must be positive")
    tail = time >= time[-1] - span
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two samples in the settled span")
    return _time_mean(time[tail], signal[tail])


def steady_level(time, signal, start, stop, band):
    """Mean of the signal from start to stop, where it must stay within a band of width band.

    A signal that moves by more than band over the span gives no level and raises.
    """
    time, signal = _arrays(time, signal)
    _times(time)
    if not band > 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start} to {stop} s outside the record {time[0]} to {time[-1]} s")
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop} s")
    moved = float(np.ptp(signal[span]))
    if moved > band:
        raise MeasureError(f"the signal moves by {moved:.4g} from {start:.4g} to {stop:.4g} s, more than {band:.4g}")
    return _time_mean(time[span], signal[span])


def recovery_time(time, signal, edge, band, final_span, settled_share=0.8):
    """Time from an edge until the signal stays within an absolute band of its settled value.

    The settled value is the mean over the last final_span of the record. A signal that leaves the band in
    the last (1 - settled_share) of the window raises NotStarted, whose bound is the window after the edge.
    """
    time, signal = _arrays(time, signal)
    _times(time)
    if not band > 0 or not final_span > 0:
        raise MeasureError("the band and the settled span must be positive")
    if not time[0] <= edge < time[-1] - final_span:
        raise MeasureError(f"edge at {edge} s leaves no settled span in the window {time[0]} to {time[-1]} s")
    bound = float(time[-1] - edge)
    settled = settled_value(time, signal, final_span)
    outside = np.nonzero((np.abs(signal - settled) > band) & (time >= edge))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise NotStarted("the signal is outside the band at the end of the window", bound)
    # Interpolate the last exit from the band
    before, inside = abs(signal[last] - settled), abs(signal[last + 1] - settled)
    share = (before - band) / (before - inside) if before != inside else 1.0
    done = time[last] + share * (time[last + 1] - time[last]) - edge
    if done > settled_share * bound:
        raise NotStarted("the signal settled too near the end of the window to call it settled", bound)
    return max(0.0, float(done))


def recovery_in_window(time, signal, edge, stop, band, final_span, lead=1e-6):
    """recovery_time over the window from lead before the edge to stop, and the reason if it is a bound.

    A signal that has not settled by stop gives the window after the edge, a lower bound, with NotStarted's
    message as the reason; every other failure raises.
    """
    time, signal = _arrays(time, signal)
    window = (time >= edge - lead) & (time <= stop)
    try:
        return recovery_time(time[window], signal[window], edge, band, final_span), None
    except NotStarted as late:
        return late.bound, str(late)


def recovery_to_level(time, signal, edge, stop, band, final_span, running, level_band, least, lead=1e-6):
    """recovery_in_window's figure, held to the level that the signal must recover to, and the reason if it is a bound.

    The settled value, the mean over the window's last final_span, must lie within level_band of running (the
    value that the same input gives while running) and be at least least in magnitude. A signal that settles
    anywhere else, or has not settled by stop, gives the window after the edge, a lower bound.
    """
    if not np.isfinite(running):
        raise MeasureError(f"running value {running} is not a number")
    if not level_band > 0 or not least >= 0:
        raise MeasureError("the level band must be positive and the least magnitude not negative")
    value, late = recovery_in_window(time, signal, edge, stop, band, final_span, lead)
    # Take the settled value over the same span as recovery_time
    time, signal = _arrays(time, signal)
    window = (time >= edge - lead) & (time <= stop)
    bound = float(time[window][-1] - edge)
    settled = settled_value(time[window], signal[window], final_span)
    if abs(settled - running) > level_band:
        return bound, f"settled at {settled:.4g}, {abs(settled - running):.3g} from the running value {running:.4g}"
    if abs(settled) < least:
        return bound, f"settled at {settled:.4g}, less in magnitude than {least:.4g}"
    return value, late


def peak_deviation(time, signal, period, points=4096):
    """Largest |signal - mean| over the whole periods after the first, on a uniform grid."""
    time, signal = _arrays(time, signal)
    _times(time)
    grid, _ = _whole_periods(time, period, points)
    uniform = np.interp(grid, time, signal)
    return float(np.max(np.abs(uniform - uniform.mean())))


def read_columns(path, names):
    """Columns of an ngspice wrdata file, in the order the vectors were written (time repeats before each)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected for {names}")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    _arrays(*columns.values(), least=2)
    return columns
