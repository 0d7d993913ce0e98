# hostim figures from simulated waveforms


class MeasureError(Exception):
    pass


def _check_lengths(*series):
    length = len(series[0])
    if length < 2 or any(len(item) != length for item in series):
        raise MeasureError("series are empty or of unequal length")


def ramp_profile(codes, currents):
    """DNL of every step and INL of every code (endpoint fit) of a DC code ramp, in LSB."""
    _check_lengths(codes, currents)
    pairs = sorted(zip(codes, currents))
    ordered = [round(code) for code, _ in pairs]
    if ordered != list(range(ordered[0], ordered[0] + len(ordered))):
        raise MeasureError("the ramp does not step through consecutive codes")
    values = [current for _, current in pairs]

    # Scale by the endpoint LSB
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise MeasureError("the ramp does not rise from its first code to its last")
    steps = [(high - low) / lsb for low, high in zip(values, values[1:])]
    return {
        "codes": ordered,
        "steps": steps,
        "dnl": [step - 1.0 for step in steps],
        "inl": [(value - values[0]) / lsb - number for number, value in enumerate(values)],
        "lsb": lsb,
    }


def ramp_figures(codes, currents):
    """Smallest step, largest DNL and largest INL (endpoint fit) of a DC code ramp, in LSB."""
    profile = ramp_profile(codes, currents)
    return {
        "min_step_lsb": min(profile["steps"]),
        "dnl_max_lsb": max(abs(error) for error in profile["dnl"]),
        "inl_max_lsb": max(abs(error) for error in profile["inl"]),
        "lsb": profile["lsb"],
    }


def interpolate(times, values, at):
    """Linear interpolation of a waveform at one time."""
    _check_lengths(times, values)
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:g} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (at - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    """Time average of a waveform between two times (trapezoidal)."""
    _check_lengths(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    points = [(start, interpolate(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak(times, values, start, stop):
    """Largest magnitude of a waveform between two times."""
    _check_lengths(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    inside = [abs(value) for time, value in zip(times, values) if start <= time <= stop]
    inside += [abs(interpolate(times, values, start)), abs(interpolate(times, values, stop))]
    return max(inside)


def _check_settle(times, values, start, final):
    _check_lengths(times, values)
    if final <= 0:
        raise MeasureError("the final value must be positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:g} lies outside the waveform")


def settle_time(times, values, start, final, fraction=0.975):
    """Time from start until the waveform last rises through fraction x final."""
    _check_settle(times, values, start, final)
    level = fraction * final
    if values[-1] < level:
        raise MeasureError("the waveform never reaches its final band")

    # Find the last sample below the band, then the crossing after it
    last_low = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and value < level:
            last_low = index
    if last_low is None:
        return 0.0
    t0, t1 = times[last_low], times[last_low + 1]
    v0, v1 = values[last_low], values[last_low + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(crossing, start) - start


def band_settle_time(times, values, start, final, band=0.025):
    """Time from start until the waveform last leaves the band final x (1 +- band)."""
    _check_settle(times, values, start, final)
    low, high = (1 - band) * final, (1 + band) * final
    if not low <= values[-1] <= high:
        raise MeasureError("the waveform ends outside its final band")

    # Find the last sample outside the band, then where it re-enters
    last_out = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and not low <= value <= high:
            last_out = index
    if last_out is None:
        return 0.0
    v0, v1 = values[last_out], values[last_out + 1]
    level = high if v0 > high else low
    t0, t1 = times[last_out], times[last_out + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return max(crossing, start) - start


def overshoot(times, values, start, final):
    """Largest excursion above final after start, as a share of final."""
    _check_lengths(times, values)
    if final <= 0:
        raise MeasureError("the final value must be positive")
    inside = [value for time, value in zip(times, values) if time >= start]
    if len(inside) < 2:
        raise MeasureError(f"start {start:g} leaves no waveform")
    return max(0.0, max(inside) / final - 1)


def deviation(times, values, start, stop, final):
    """Largest distance of a waveform from final between two times."""
    _check_lengths(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    inside += [interpolate(times, values, start), interpolate(times, values, stop)]
    return max(abs(value - final) for value in inside)


def first_rise(times, values, threshold, after=None):
    """Time at which a logic waveform first rises through a threshold."""
    _check_lengths(times, values)
    begin = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] < begin:
            continue
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError("the waveform never rises through the threshold")


def code_segments(times, bits, enable, threshold, minimum):
    """Intervals of constant code while enable is high, as (start, stop, code)."""
    _check_lengths(times, enable, *bits)
    codes = []
    for index in range(len(times)):
        if enable[index] < threshold:
            codes.append(None)
        else:
            codes.append(sum(1 << bit for bit, wave in enumerate(bits) if wave[index] >= threshold))

    # Group equal codes
    segments = []
    start = 0
    for index in range(1, len(times) + 1):
        if index == len(times) or codes[index] != codes[start]:
            if codes[start] is not None and times[index - 1] - times[start] >= minimum:
                segments.append((times[start], times[index - 1], codes[start]))
            start = index
    if not segments:
        raise MeasureError("no code is held long enough")
    return segments
