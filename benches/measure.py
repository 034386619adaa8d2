# ==============================================================================
# measure.py      figures taken from simulation vectors
# ==============================================================================

import math

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name, length=None, kind=float):
    array = np.asarray(values, dtype=kind)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, expected {length}")
    return array


def _complex_vector(values, name, length=None):
    return _vector(values, name, length, complex)


# ------------------------------------------------------------------------------
# Mean code
# ------------------------------------------------------------------------------

def sinc2_weights(count):
    """Triangular weights, the impulse response of a sinc2 filter, summing to one."""
    if count < 2:
        raise ValueError("a sinc2 window needs at least two samples")
    half = count / 2.0
    weights = np.array([min(index + 0.5, count - index - 0.5) for index in range(count)]) / half
    return weights / weights.sum()


def mean_code(codes, weights="plain"):
    codes = _vector(codes, "codes")
    if weights == "plain":
        return float(codes.mean())
    if weights == "sinc2":
        return float(np.dot(sinc2_weights(codes.size), codes))
    raise ValueError(f"unknown weights {weights!r}")


def code_error_pct(mean, volts, full_scale_code, span=1.6):
    """Error of a mean code against the input, in % of the differential span."""
    return 100.0 * (mean / full_scale_code - volts) / span


# ------------------------------------------------------------------------------
# Loops and sweeps
# ------------------------------------------------------------------------------

MAX_PHASE_STEP_DEG = 20.0
FIRST_PHASE_DEG = (-150.0, 150.0)


def loop_margins(freq, loop_gain):
    """Phase margin (degrees) and gain margin (dB) of a loop gain T, 1 + T in the closed loop.

    The open loop must have no right-half-plane pole, and T must cross |T| = 1
    exactly once in the sweep. The phase is unwrapped from the first point and
    never folded back, so a loop whose phase has turned past -360 degrees at the
    crossing fails here instead of reading as a small margin.
    """
    freq = _vector(freq, "freq")
    gain = _complex_vector(loop_gain, "loop gain", freq.size)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not rising or has fewer than three points")
    if np.any(gain == 0):
        raise ValueError("the loop gain is exactly zero somewhere")

    # Phase from the first point, which must lie within a clear lag of 0 deg.
    # Near +-180 deg there the reference turn would be a guess.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    if not FIRST_PHASE_DEG[0] < phase[0] < FIRST_PHASE_DEG[1]:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at the first frequency, "
                         f"outside {FIRST_PHASE_DEG[0]:g} to {FIRST_PHASE_DEG[1]:g}, so its turn is ambiguous")
    steps = np.abs(np.diff(phase))
    if np.any(steps > MAX_PHASE_STEP_DEG):
        at = freq[np.argmax(steps)]
        raise ValueError(f"the phase moves {steps.max():.1f} deg between two points near {at:.4g} Hz, so it cannot be unwrapped")

    # Unity crossings
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise ValueError("the loop gain is below 1 at the first frequency")
    if magnitude_db[-1] >= 0:
        raise ValueError("the loop gain is still above 1 at the last frequency")
    above = magnitude_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size != 1:
        listed = ", ".join(f"{freq[index]:.4g} Hz" for index in crossings)
        raise ValueError(f"the loop gain crosses 1 {crossings.size} times ({listed}), so no single margin applies")
    index = crossings[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    if not -360.0 < at_unity < 0.0:
        raise ValueError(f"the phase at the unity crossing is {at_unity:.1f} deg, outside -360 to 0, so it is no margin")
    phase_margin = 180.0 + at_unity

    # Gain margin at the worst crossing of -180 degrees
    below = phase < -180.0
    turns = np.nonzero(below[:-1] != below[1:])[0]
    if turns.size == 0:
        raise ValueError(f"the phase never reaches -180 deg below {freq[-1]:.4g} Hz, so the gain margin cannot be read")
    margins = []
    for turn in turns:
        share = (phase[turn] + 180.0) / (phase[turn] - phase[turn + 1])
        margins.append(-(magnitude_db[turn] + share * (magnitude_db[turn + 1] - magnitude_db[turn])))
    return float(phase_margin), float(min(margins))


def least_ratio_db(freq, num, den):
    """The least |num|/|den| over a sweep, in dB."""
    freq = _vector(freq, "freq")
    num = _complex_vector(num, "numerator", freq.size)
    den = _complex_vector(den, "denominator", freq.size)
    if np.any(np.abs(den) == 0):
        raise ValueError("the denominator is zero somewhere in the sweep")
    return float(np.min(20.0 * np.log10(np.abs(num) / np.abs(den))))


def settling_time(time, values, final, tolerance, start=0.0):
    """Time after start at which values last leave final +- tolerance."""
    time = _vector(time, "time")
    values = _vector(values, "values", time.size)
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not rising")
    after = time >= start
    if not np.any(after):
        raise ValueError("no samples after the start")
    time, values = time[after], values[after]
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise ValueError("the signal has not settled by the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def worst(values, key=lambda value: value, largest=True):
    """The value whose key is largest (or least)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    return (max if largest else min)(values, key=key)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """Values printed as 'name = number'; raises when one is missing or not a number."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            word = parts[1].split()[0] if parts[1].split() else ""
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{parts[0].strip()} is printed as {word!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{parts[0].strip()} is {value}")
            found[parts[0].strip()] = value
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

MIN_NOISE_BINS = 8


def _blackman_harris(count):
    index = np.arange(count)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(weight * np.cos(2 * np.pi * order * index / count) for order, weight in enumerate(terms))


def sndr_db(codes, sample_rate, band, signal_hz, full_scale=None, spread=4):
    """SNDR in a band for one tone, with a Blackman-Harris window: signal power over the rest of the band.

    With full_scale, it also returns the tone's level in dBFS (a sine of that peak is 0 dBFS).
    """
    codes = _vector(codes, "codes")
    if codes.size < 1024:
        raise ValueError("an SNDR needs at least 1024 codes")
    return _band_sndr(codes, sample_rate, band, signal_hz, full_scale, spread)


def _band_sndr(codes, sample_rate, band, signal_hz, full_scale, spread):
    count = codes.size
    window = _blackman_harris(count)
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    bin_width = sample_rate / count
    tone = int(round(signal_hz / bin_width))
    top = int(band / bin_width)
    if not spread < tone <= top - spread:
        raise ValueError("the tone is not inside the band")
    if top - 3 * spread - 1 < MIN_NOISE_BINS:
        raise ValueError(f"the band holds {top} bins, too few beside the tone to read its noise")
    in_band = np.zeros(spectrum.size, dtype=bool)
    in_band[spread + 1:top + 1] = True
    signal_bins = np.zeros(spectrum.size, dtype=bool)
    signal_bins[tone - spread:tone + spread + 1] = True
    signal = spectrum[signal_bins].sum()
    rest = spectrum[in_band & ~signal_bins].sum()
    if rest <= 0:
        raise ValueError("the band holds no noise at all; the codes look synthetic")
    ratio = float(10 * np.log10(signal / rest))
    if full_scale is None:
        return ratio
    # Parseval over the one-sided spectrum: the tone's bins hold count * A^2/4 * sum(w^2).
    amplitude = np.sqrt(4 * signal / (count * np.sum(window ** 2)))
    return ratio, float(20 * np.log10(amplitude / full_scale))


# ------------------------------------------------------------------------------
# Decimated words
# ------------------------------------------------------------------------------

WORD_LIMIT = 2 ** 23
MIN_WORDS = 256


def valid_words(words, flags, count):
    """The last count words of a record, every one after the last word with dout_valid low."""
    words = _vector(words, "words")
    flags = _vector(flags, "dout_valid flags", words.size)
    if np.any(words != np.round(words)) or np.any(words < -WORD_LIMIT) or np.any(words >= WORD_LIMIT):
        raise ValueError("a word is not a 24-bit two's complement integer")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError("a dout_valid flag is neither 0 nor 1")
    low = np.nonzero(flags == 0)[0]
    tail = words[low[-1] + 1:] if low.size else words
    if tail.size < count:
        raise ValueError(f"{tail.size} valid words follow the last invalid one, {count} needed")
    return tail[tail.size - count:]


def decimated_sndr_db(words, flags, output_rate, band, signal_hz, count, full_scale=None, spread=4):
    """SNDR of the last count valid words of a decimation filter, with their own window.

    The tone must complete a whole number of cycles in the count words. With
    full_scale (the word of a full-scale sine's peak), it also returns the level
    in dBFS.
    """
    if count < MIN_WORDS:
        raise ValueError(f"an SNDR of words needs at least {MIN_WORDS} of them")
    record = valid_words(words, flags, count)
    cycles = signal_hz * count / output_rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{signal_hz:g} Hz makes {cycles:.4f} cycles in {count} words, not a whole number")
    return _band_sndr(record, output_rate, band, signal_hz, full_scale, spread)


# ------------------------------------------------------------------------------
# Conversion timing
# ------------------------------------------------------------------------------

def phase_errors(clock_edges, ready_edges, per_period=16, skip=1):
    """DRDY intervals, after the first skip, that do not hold exactly per_period clock rising edges."""
    clock_edges = _vector(clock_edges, "clock edges")
    ready_edges = _vector(ready_edges, "ready edges")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(ready_edges) <= 0):
        raise ValueError("edge times are not rising")
    intervals = list(zip(ready_edges[skip:-1], ready_edges[skip + 1:]))
    if len(intervals) < 2:
        raise ValueError(f"only {len(intervals)} DRDY intervals after the first {skip}; at least 2 are needed")
    if clock_edges[0] > intervals[0][0] or clock_edges[-1] < intervals[-1][1]:
        raise ValueError("the clock edges do not cover the DRDY intervals")
    counts = [np.count_nonzero((clock_edges >= start) & (clock_edges < stop)) for start, stop in intervals]
    # After the last DRDY edge: more than per_period clock edges without a DRDY
    # edge is an interval already too long, though the run ends before it closes.
    overdue = np.count_nonzero(clock_edges >= ready_edges[-1]) > per_period
    return sum(count != per_period for count in counts) + int(overdue), len(intervals) + int(overdue)


# ------------------------------------------------------------------------------
# Block figures for the model
# ------------------------------------------------------------------------------

def path_conductances(s, drives, errors, caps, imaginary_share=0.1):
    """Conductances g_j = 1/(R_j C) of an integrator's input paths from AC runs.

    Run k gives s caps[k] = sum_j g_j (drives[k][j] - errors[k]), with the
    differential cap voltage, the summing-node error and each path's drive
    at one complex frequency s. One run per path.
    """
    drives = np.asarray(drives, dtype=complex)
    errors = _complex_vector(errors, "errors")
    caps = _complex_vector(caps, "cap voltages", errors.size)
    if drives.shape != (errors.size, errors.size):
        raise ValueError(f"drives are {drives.shape}, expected one row of {errors.size} paths per run")
    if not np.all(np.isfinite(drives)):
        raise ValueError("a drive is not a finite number")
    matrix = drives - errors[:, None]
    try:
        solved = np.linalg.solve(matrix, s * caps)
    except np.linalg.LinAlgError:
        raise ValueError("the runs do not separate the paths") from None
    if np.any(solved.real <= 0):
        raise ValueError(f"a path conductance is not positive: {solved}")
    if np.any(np.abs(solved.imag) > imaginary_share * solved.real):
        raise ValueError(f"a path conductance is not resistive: {solved}")
    return solved.real


def single_pole(low_hz, gain_low, high_hz, gain_high):
    """DC gain and unity-gain frequency of a single-pole amplifier, A = A0 / (1 + j f A0 / GBW)."""
    inverse_low, inverse_high = 1.0 / complex(gain_low), 1.0 / complex(gain_high)
    if not (math.isfinite(inverse_low.real) and math.isfinite(inverse_high.imag)):
        raise ValueError("an OTA gain is not a finite number")
    if inverse_low.real <= 0 or inverse_high.imag <= 0:
        raise ValueError(f"the OTA gains {gain_low} and {gain_high} are not those of a lagging amplifier")
    gain = 1.0 / inverse_low.real
    if gain <= 1:
        raise ValueError(f"the OTA's DC gain is {gain}")
    return float(gain), float(high_hz / inverse_high.imag)


def trip_point(levels, decided, rising):
    """Offset and hysteresis of a comparator from decisions on a rising, then falling ramp.

    The first rising decisions see the input go up, the rest see it come down.
    """
    levels = _vector(levels, "levels")
    decided = np.asarray(decided, dtype=bool)
    if decided.shape != levels.shape or not 2 < rising < levels.size - 2:
        raise ValueError("decisions and levels do not match the ramp")
    up, down = decided[:rising], decided[rising:]
    if up[0] or not up[-1] or not down[0] or down[-1]:
        raise ValueError("the comparator does not trip inside the ramp")
    first_high = int(np.argmax(up))
    first_low = rising + int(np.argmax(~down))
    trip_up = (levels[first_high] + levels[first_high - 1]) / 2
    trip_down = (levels[first_low] + levels[first_low - 1]) / 2
    return float((trip_up + trip_down) / 2), float(trip_up - trip_down)


def window_integral(time, values, start, stop):
    time = _vector(time, "time")
    values = _vector(values, "values", time.size)
    if np.any(np.diff(time) < 0) or start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the window {start:g} to {stop:g} is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def rundown_tau(time, drive, charge, start, stop):
    """RC product of a path from its drive (far end less summing node) and the cap voltage."""
    time = _vector(time, "time")
    charge = _vector(charge, "charge", time.size)
    moved = np.interp(stop, time, charge) - np.interp(start, time, charge)
    if moved == 0:
        raise ValueError("the cap voltage does not move in the window")
    tau = window_integral(time, drive, start, stop) / moved
    if tau <= 0:
        raise ValueError(f"the run-down moves the wrong way (RC {tau:g} s)")
    return float(tau)


def pulse_figures(time, vdiff, period, count, vref, codes=8, centre=8, start=0.0):
    """DAC figures from one period per code, +1 -1 +2 -2 ... +8 -8, from start.

    Widths are areas over vref. Returns the worst centroid from centre counts,
    the worst and the mean half difference between signs, the straight line of
    the mean width against the code (offset and width per code), and a fit
    with one slope and an offset each for odd and even codes, in s.
    """
    time = _vector(time, "time")
    vdiff = _vector(vdiff, "vdiff", time.size)
    widths, centroids = [], []
    for index in range(2 * codes):
        begin = start + index * period
        stop = begin + period
        area = window_integral(time, vdiff, begin, stop)
        moment = window_integral(time, vdiff * time, begin, stop)
        if area == 0:
            raise ValueError(f"no pulse in period {index}")
        magnitude = index // 2 + 1
        width = area / vref * (1 if index % 2 == 0 else -1)
        centroid = moment / area - begin - centre * count
        if not (magnitude - 0.5) * count < width < (magnitude + 0.5) * count or abs(centroid) > count:
            raise ValueError(f"code {magnitude} ({'+' if index % 2 == 0 else '-'}) is {width:.4g} s long "
                             f"with its centre {centroid:.4g} s off")
        widths.append(width)
        centroids.append(centroid)
    positive, negative = np.array(widths[0::2]), np.array(widths[1::2])
    magnitudes = np.arange(1, codes + 1)
    mean = (positive + negative) / 2
    slope, intercept = np.polyfit(magnitudes, mean, 1)

    # One slope, two offsets: least squares on [m, odd, even]
    odd = magnitudes % 2 == 1
    design = np.column_stack((magnitudes, odd, ~odd)).astype(float)
    (slope_split, offset_odd, offset_even), *_ = np.linalg.lstsq(design, mean, rcond=None)
    return {"centroid": float(np.max(np.abs(centroids))),
            "area_diff": float(np.max(np.abs(positive - negative))),
            "sign_error": float(np.mean(positive - negative) / 2),
            "width_offset": float(intercept),
            "width_per_code": float(slope),
            "width_offset_odd": float(offset_odd),
            "width_offset_even": float(offset_even),
            "width_per_code_split": float(slope_split),
            "odd_even": float(offset_odd - offset_even)}
