"""Phase noise and jitter estimates"""

import math

import numpy as np

# points of the log grid that integrates a spectrum
INTEGRATION_POINTS = 4001


def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _positive(name, number):
    number = float(number)
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be a positive number, not {number}")
    return number


def _spectrum(freq, density):
    freq = _vector("frequency", freq)
    density = _vector("density", density)
    if freq.size != density.size:
        raise ValueError(f"frequency has {freq.size} points and density {density.size}")
    if freq.size < 2:
        raise ValueError("a spectrum needs at least two points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(density < 0):
        raise ValueError("a noise density can't be negative")
    return freq, density


def kick_shifts(crossings, kicks, settle=3, window=4):
    """Time shift of the crossings that follow each kick, in seconds.

    A line of one common period is fitted to the settled crossings before and
    after each kick, and the shift is the step between its two offsets. A
    positive shift is a delay."""
    crossings = _vector("crossings", crossings)
    kicks = _vector("kick times", kicks)
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings are not strictly increasing")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times are not strictly increasing")
    if settle < 0 or window < 2:
        raise ValueError("settle must be at least 0 and window at least 2 crossings")

    shifts = []
    for index, kick in enumerate(kicks):
        previous = kicks[index - 1] if index else -np.inf
        following = kicks[index + 1] if index + 1 < kicks.size else np.inf

        # take settled crossings either side of the kick
        before = crossings[(crossings > previous) & (crossings < kick)]
        after = crossings[(crossings > kick) & (crossings < following)]
        before = before[settle:][-window:]
        after = after[settle:settle + window]
        if before.size < window or after.size < window:
            raise ValueError(f"kick {index} at {kick:.4g} s has {before.size} settled crossings "
                             f"before and {after.size} after, {window} needed each")

        # fit offset, period and step together
        first = np.searchsorted(crossings, before[0])
        count = np.concatenate([np.searchsorted(crossings, before), np.searchsorted(crossings, after)])
        count = count - first
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(count.size), count, step])
        solution, *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        shifts.append(solution[2])
    return np.array(shifts)


def kick_phases(kicks, reference, period):
    """Phase of each kick within the cycle, 0 to 1, after the last reference
    crossing before it."""
    kicks = _vector("kick times", kicks)
    reference = _vector("reference crossings", reference)
    period = _positive("period", period)
    index = np.searchsorted(reference, kicks) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first reference crossing")
    phase = (kicks - reference[index]) / period
    return phase % 1.0


def sensitivity(phases, shifts, charge):
    """Impulse sensitivity as time shift per charge (s/C), sorted by phase.

    Returns the phases and the sensitivity at each. Multiply by 2 pi q_max / T
    for the normalized ISF of Hajimiri and Lee (its sign then counts an
    advance as positive)."""
    phases = _vector("phases", phases)
    shifts = _vector("shifts", shifts)
    if phases.size != shifts.size:
        raise ValueError(f"{phases.size} phases for {shifts.size} shifts")
    if phases.size < 8:
        raise ValueError(f"{phases.size} kicks, at least 8 needed over a cycle")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise ValueError(f"charge must be finite and not zero, not {charge}")
    order = np.argsort(phases)
    return phases[order], shifts[order] / charge


def periodic_interp(phases, values, grid):
    """Values of a periodic function of phase (0 to 1) at the grid."""
    phases = _vector("phases", phases)
    values = _vector("values", values)
    grid = _vector("grid", grid)
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(grid % 1.0, extended, np.tile(values, 3))


def ring_timing_psd(freq, grid_sensitivity, white, flicker, nodes):
    """Free-running timing noise (s^2/Hz) of a ring from the sensitivity of one
    node and the noise of each device on that node over the cycle.

    grid_sensitivity holds h (s/C) at the bias points, white[device][point]
    the white current density (A^2/Hz), flicker[device][point][f] the flicker
    density at each offset. White noise folds in as the cycle mean of h^2 S,
    flicker as the square of the cycle mean of h sqrt(S), after Hajimiri and
    Lee, "A general theory of phase noise in electrical oscillators", sections
    III and IV. The nodes are taken as equal and independent."""
    freq = _vector("frequency", freq)
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")
    h = _vector("sensitivity", grid_sensitivity)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.ndim != 2 or white.shape[1] != h.size:
        raise ValueError(f"white must be devices x {h.size} points, not {white.shape}")
    if flicker.shape != (white.shape[0], h.size, freq.size):
        raise ValueError(f"flicker must be {(white.shape[0], h.size, freq.size)}, not {flicker.shape}")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("noise densities must be finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density can't be negative")
    if int(nodes) != nodes or nodes < 1:
        raise ValueError(f"nodes must be a positive integer, not {nodes}")

    white_part = np.sum(np.mean(h[None, :] ** 2 * white, axis=1))
    flicker_part = np.sum(np.mean(h[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return nodes * (white_part + flicker_part) / (2 * np.pi * freq) ** 2


def supply_timing_psd(freq, supply_density, gain, f_osc):
    """Free-running timing noise (s^2/Hz) from supply noise (V^2/Hz) through an
    oscillator gain (Hz/V)."""
    freq, supply_density = _spectrum(freq, supply_density)
    f_osc = _positive("oscillator frequency", f_osc)
    gain = float(gain)
    if not math.isfinite(gain):
        raise ValueError("gain must be finite")
    return (gain / f_osc) ** 2 * supply_density / (2 * np.pi * freq) ** 2


def edge_timing_psd(freq, white, flicker, window, current, rate):
    """Timing noise (s^2/Hz) of edges at the given rate from a driven node's
    noise current: white (A^2/Hz) and flicker (A^2/Hz at each offset) over
    the window before the crossing, in which the drive current sets the
    crossing (shift = charge / current)."""
    freq = _vector("frequency", freq)
    flicker = _vector("flicker", flicker)
    if flicker.size != freq.size:
        raise ValueError(f"flicker has {flicker.size} points for {freq.size} frequencies")
    if np.any(flicker < 0) or float(white) < 0:
        raise ValueError("a noise density can't be negative")
    window = _positive("window", window)
    current = _positive("current", abs(float(current)))
    rate = _positive("rate", rate)

    # white charge is independent from edge to edge, so it spreads over 0 to rate/2
    variance = float(white) / 2 * window / current ** 2
    return 2 * variance / rate + flicker * (window / current) ** 2


def _tracking(freq, beta, f_ref, loop_gain):
    freq = _vector("frequency", freq)
    beta = float(beta)
    # A pulse that overcorrects (beta above 1) still settles, up to beta = 2.
    if not 0 < beta < 2:
        raise ValueError(f"beta must lie in (0, 2), not {beta}")
    loop_gain = float(loop_gain)
    if not (math.isfinite(loop_gain) and loop_gain >= 0):
        raise ValueError(f"loop gain must be a number of at least 0, not {loop_gain}")

    # check the tracking loop's poles; without it the drift's own pole at 1 cancels
    poles = np.roots([1, beta - 2, 1 - beta + loop_gain])
    if loop_gain > 0 and np.any(np.abs(poles) >= 1):
        raise ValueError(f"beta {beta} with loop gain {loop_gain} does not settle")
    z = np.exp(2j * np.pi * freq / _positive("reference frequency", f_ref))
    return z, beta, (z - 1) * (z - (1 - beta)) + loop_gain


def injection_highpass(freq, beta, f_ref, loop_gain=0.0):
    """|H|^2 from the free-running ring's timing to its timing under
    injection. A timing error e falls to (1 - beta) e at each reference edge,
    and the tracking loop changes the ring's drift a reference cycle by
    loop_gain times e each cycle:
    e[k+1] = (1 - beta) e[k] + w[k] + d[k], d[k+1] = d[k] - loop_gain e[k]."""
    z, beta, denominator = _tracking(freq, beta, f_ref, loop_gain)
    return np.abs((z - 1) ** 2 / z / denominator) ** 2


def injection_lowpass(freq, beta, f_ref, loop_gain=0.0):
    """|H|^2 from the injected reference timing to the ring's timing."""
    z, beta, denominator = _tracking(freq, beta, f_ref, loop_gain)
    return np.abs((beta * (z - 1) + loop_gain) / denominator) ** 2


def bang_bang_gain(step_drift, step_codes, error_rms):
    """Linear gain of a bang-bang tracking loop: a change of drift a
    reference cycle per unit of timing error, for a sign detector that sees a
    Gaussian error of the given rms."""
    step_drift = _positive("drift of one code", step_drift)
    step_codes = _positive("codes a step", step_codes)
    error_rms = _positive("error rms", error_rms)
    return step_drift * step_codes * math.sqrt(2 / math.pi) / error_rms


def phase_noise_dbc(timing_psd, f_osc):
    """Single-sideband phase noise L(f) in dBc/Hz from timing noise (s^2/Hz)."""
    timing_psd = _vector("timing noise", timing_psd)
    if np.any(timing_psd <= 0):
        raise ValueError("timing noise must be positive for a phase noise in dB")
    return 10 * np.log10((2 * np.pi * _positive("oscillator frequency", f_osc)) ** 2 * timing_psd / 2)


def integrate(freq, density, f_low, f_high):
    """Integral of a density from f_low to f_high, interpolated as a power law
    between its points."""
    freq, density = _spectrum(freq, density)
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"f_high {f_high} is not above f_low {f_low}")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the spectrum "
                         f"({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.any(density == 0):
        raise ValueError("a zero density can't be interpolated in log")
    grid = np.geomspace(f_low, f_high, INTEGRATION_POINTS)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    return float(np.trapezoid(values, grid))


def rms_jitter(freq, timing_psd, f_low, f_high):
    """rms jitter (s) of a timing noise density (s^2/Hz) over a band."""
    return math.sqrt(integrate(freq, timing_psd, f_low, f_high))


def jitter_from_phase_noise(freq, l_dbc, f_osc, f_low, f_high):
    """rms jitter (s) from a single-sideband phase noise L(f) in dBc/Hz."""
    freq = _vector("frequency", freq)
    l_dbc = _vector("phase noise", l_dbc)
    phase_psd = 2 * 10 ** (l_dbc / 10)
    return math.sqrt(integrate(freq, phase_psd, f_low, f_high)) / (2 * np.pi * _positive("oscillator frequency", f_osc))


def device_noise(table):
    """White and flicker densities (squared units a hertz) of every device in
    an ngspice noise table of output densities. Transistors name their
    flicker part .1overf and resistors _1overf; white is the rest."""
    white, flicker = {}, {}
    for key, values in table.items():
        if not key.startswith("onoise") or key.endswith(("1overf",)):
            continue
        pink_key = next((f"{key}{suffix}" for suffix in (".1overf", "_1overf") if f"{key}{suffix}" in table), None)
        if pink_key is None:
            continue
        total = np.asarray(values, dtype=float)
        pink = np.asarray(table[pink_key], dtype=float)
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(pink))):
            raise ValueError(f"noise of {key} is not finite")
        if np.any(total < 0) or np.any(pink < 0):
            raise ValueError(f"noise of {key} is negative")
        white[key] = np.clip(total ** 2 - pink ** 2, 0, None)
        flicker[key] = pink ** 2
    if not white:
        raise ValueError("no device noise in the noise table")
    return white, flicker


def settling_time(time, value, tolerance, start, tail, step, average=1):
    """Time after start at which value, resampled every step and averaged
    over the given number of samples, last lies more than tolerance from its final
    value (the mean over the tail). Fails when the tail itself moves by more
    than half the tolerance."""
    time = _vector("time", time)
    value = _vector("value", value)
    if time.size != value.size or time.size < 4:
        raise ValueError("time and value must have the same length of at least 4")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    tolerance = _positive("tolerance", tolerance)
    tail = _positive("tail", tail)
    if int(average) != average or average < 1:
        raise ValueError(f"average must be a positive integer, not {average}")

    # resample, then average
    step = _positive("step", step)
    if (time[-1] - time[0]) / step > 1e7:
        raise ValueError(f"a step of {step:.3g} s gives too many points")
    grid = np.arange(time[0], time[-1], step)
    smooth = np.interp(grid, time, value)
    if average > 1:
        smooth = np.convolve(smooth, np.ones(average) / average, mode="same")
        grid, smooth = grid[average:-average], smooth[average:-average]
    settled = grid > grid[-1] - tail
    if np.count_nonzero(settled) < 2 or np.count_nonzero(grid > start) <= np.count_nonzero(settled):
        raise ValueError("the tail must be shorter than the run after start")
    final = float(np.mean(smooth[settled]))
    if np.ptp(smooth[settled]) > tolerance / 2:
        raise ValueError(f"still moving by {np.ptp(smooth[settled]):.4g} over the tail, "
                         f"more than half the tolerance {tolerance:.4g}")
    outside = np.flatnonzero((np.abs(smooth - final) > tolerance) & (grid >= start))
    if outside.size == 0:
        raise ValueError("the value never left its final value after start")
    return float(grid[outside[-1]] - start), final
