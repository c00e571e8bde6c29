"""Pulse, linearity, noise, loop and settling measurements."""

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(RuntimeError):
    pass


def _window(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return time[mask], values[mask]


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError("time and signal must be equal one-dimensional arrays of three or more samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("signal holds a non-finite value")
    return time, values


def level(time, values, start, stop):
    """Time-weighted mean of a signal between two instants."""
    time, values = _check(time, values)
    span_t, span_v = _window(time, values, start, stop)
    return float(np.trapezoid(span_v, span_t) / (span_t[-1] - span_t[0]))


def peak(time, values, arrival, until=None, baseline_span=0.5e-6):
    """Peak height, peak time and baseline after the charge arrives.

    The baseline is the mean over baseline_span before the arrival, and the
    peak is refined by a parabola through the largest sample and its two
    neighbours.
    """
    time, values = _check(time, values)
    if arrival - baseline_span < time[0]:
        raise MeasureError("no room for a baseline before the arrival")
    base = level(time, values, arrival - baseline_span, arrival - 0.02e-6)
    until = time[-1] if until is None else until
    after = (time > arrival) & (time <= until)
    indices = np.flatnonzero(after)
    if indices.size < 3:
        raise MeasureError("no samples after the arrival")
    top = indices[np.argmax(values[indices])]
    if top == indices[0] or top == indices[-1]:
        raise MeasureError("the signal has no maximum inside the window")
    height = values[top] - base
    if height <= 0 or height < base - np.min(values[indices]):
        raise MeasureError("the signal does not rise above its baseline more than it falls below it")

    # refine on a parabola
    t0, t1, t2 = time[top - 1:top + 2]
    v0, v1, v2 = values[top - 1:top + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    if denominator != 0:
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = v1 - a * t1 * t1 - b * t1
                return float(a * vertex * vertex + b * vertex + c - base), float(vertex), base
    return float(height), float(time[top]), base


def rise(time, values, arrival, until, baseline_span=0.5e-6):
    """Largest rise above the baseline between the arrival and until.

    Unlike peak, it accepts a signal that also falls below its baseline, so that a
    badly distorted pulse still gives a height.
    """
    time, values = _check(time, values)
    if arrival - baseline_span < time[0]:
        raise MeasureError("no room for a baseline before the arrival")
    base = level(time, values, arrival - baseline_span, arrival - 0.02e-6)
    _, window = _window(time, values, arrival, until)
    return float(np.max(window) - base)


def undershoot_pct(time, values, peak_height, peak_time, base):
    """Deepest excursion below the baseline after the peak, in percent of the peak."""
    time, values = _check(time, values)
    if peak_height <= 0:
        raise MeasureError("undershoot needs a positive peak")
    tail = values[time > peak_time]
    if tail.size < 2:
        raise MeasureError("no samples after the peak")
    depth = base - float(np.min(tail))
    return max(0.0, depth) / peak_height * 100.0


def excursion(time, values, arrival, baseline_span=0.5e-6):
    """Largest distance of a signal from its idle level after the arrival."""
    time, values = _check(time, values)
    base = level(time, values, arrival - baseline_span, arrival - 0.02e-6)
    after = values[time > arrival]
    if after.size < 2:
        raise MeasureError("no samples after the arrival")
    return float(np.max(np.abs(after - base)))


def inl_pct(charges, heights):
    """Integral nonlinearity against the least-squares line, in percent of full scale.

    Full scale is the fitted output at the largest charge.
    """
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if charges.shape != heights.shape or charges.size < 3:
        raise MeasureError("linearity needs three or more amplitudes, one height each")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(heights))):
        raise MeasureError("linearity input holds a non-finite value")
    if len(set(charges.tolist())) != charges.size:
        raise MeasureError("each amplitude must be distinct")
    slope, offset = np.polyfit(charges, heights, 1)
    full_scale = slope * np.max(charges) + offset
    if slope <= 0 or full_scale <= 0:
        raise MeasureError("the output does not grow with the charge")
    return float(np.max(np.abs(heights - (slope * charges + offset))) / full_scale * 100.0)


def integrated_rms(frequency, density):
    """Root of the integrated squared density (V/sqrt(Hz) in, V rms out)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise needs a density at two or more frequencies")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise frequencies must rise and densities be positive")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def enc_electrons(noise_rms, peak_height, charge):
    """Equivalent noise charge: output noise over the peak that one electron gives."""
    if not (noise_rms > 0 and peak_height > 0 and charge > 0):
        raise MeasureError("ENC needs a positive noise, peak and test charge")
    return noise_rms / (peak_height / (charge / ELECTRON))


def tian_loop_gain(v_amp, v_feed, i_probe):
    """Loop gain from two injections at one break (Tian et al., Striving for small-signal stability).

    The probe is a 0 V source from the amplifier side to the feedback side.
    In the first copy it carries 1 V of AC, giving v_amp and v_feed. In the
    second it carries none and 1 A of AC is pushed into the feedback side,
    and i_probe is the current through the probe.
    """
    v_amp, v_feed = np.asarray(v_amp, dtype=complex), np.asarray(v_feed, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if v_amp.shape != v_feed.shape or v_amp.shape != i_probe.shape:
        raise MeasureError("probe readings differ in length")
    if np.any(v_feed == 0) or np.any(1 + i_probe == 0):
        raise MeasureError("a probe reading is exactly zero")
    voltage_ratio = -v_amp / v_feed
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin, unity-gain frequency and low-frequency gain of a loop.

    The loop gain is the return ratio, positive at low frequency for
    negative feedback. The first downward crossing of unity decides.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 3:
        raise MeasureError("loop gain needs three or more frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop is not a negative-feedback loop at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = y0 / (y0 - y1)
    crossing = 10 ** (x0 + fraction * (x1 - x0))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(angle)), float(crossing), float(20 * np.log10(magnitude[0]))


def settle_time(time, values, start, band, final_span):
    """Time from start until the signal stays within band of its final level.

    The final level is the mean over the last final_span seconds, which must
    itself hold within a tenth of the band, or the result is undecided.
    """
    time, values = _check(time, values)
    end = time[-1]
    if end - final_span <= start:
        raise MeasureError("the run ends before the final level can be taken")
    final = level(time, values, end - final_span, end)
    _, last = _window(time, values, end - final_span, end)
    if np.max(np.abs(last - final)) > band / 10:
        raise MeasureError("the signal is still moving at the end of the run")
    outside = np.flatnonzero((time >= start) & (np.abs(values - final) > band))
    if outside.size == 0:
        return 0.0, final
    return float(time[outside[-1]] - start), final


def sink_demand(source, sink):
    """Largest current that a class A output must sink beyond its source, and the sink's current then.

    The load draws source less sink from the output, so its demand on the sink is
    sink less source, at its largest where the source device is nearest to cut-off.
    """
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if source.ndim != 1 or source.shape != sink.shape or source.size < 3:
        raise MeasureError("source and sink must be equal one-dimensional arrays of three or more samples")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(sink))):
        raise MeasureError("a current holds a non-finite value")
    if np.any(source < 0) or np.any(sink <= 0):
        raise MeasureError("a source or sink current runs backwards")
    demand = sink - source
    index = int(np.argmax(demand))
    return float(demand[index]), float(sink[index])


def sink_margin_pct(demand, sink):
    """The sink's current over the demand on it, in percent; none where nothing is demanded."""
    if demand <= 0:
        return None
    return (sink / demand - 1.0) * 100.0


def edges(time, values):
    """Times and directions (+1 rising, -1 falling) where a logic signal crosses half its swing."""
    time, values = _check(time, values)
    low, high = np.min(values), np.max(values)
    if high - low < 0.5:
        raise MeasureError("the signal does not swing as a logic level")
    middle = (low + high) / 2
    above = values > middle
    found = []
    for index in np.flatnonzero(np.diff(above.astype(int))):
        a, b = values[index], values[index + 1]
        when = time[index] + (middle - a) / (b - a) * (time[index + 1] - time[index])
        found.append((float(when), 1 if b > a else -1))
    return found
