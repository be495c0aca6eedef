import numpy as np


def tone_amplitude(times, values, frequency):
    """Peak amplitude of one tone, by a least-squares fit of cosine, sine and offset."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise ValueError("tone_amplitude needs two equal one-dimensional arrays of 8 or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("tone_amplitude got a sample that is not a number")
    if frequency <= 0 or np.ptp(times) * frequency < 2:
        raise ValueError("tone_amplitude needs at least two periods of the tone")

    phase = 2 * np.pi * frequency * (times - times[0])
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def check_record(name, *arrays, least=8):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = arrays[0].shape
    if len(shape) != 1 or shape[0] < least or any(array.shape != shape for array in arrays):
        raise ValueError(f"{name} needs equal one-dimensional records of {least} or more samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError(f"{name} got a sample that is not a number")
    return arrays


def tone_amplitudes(times, values, frequencies):
    """Peak amplitudes of several tones, fitted together with an offset by least squares."""
    times, values = check_record("tone_amplitudes", times, values)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("tone_amplitudes needs a list of frequencies")
    if np.any(frequencies <= 0) or np.unique(frequencies).size != frequencies.size:
        raise ValueError("tone_amplitudes needs distinct positive frequencies")
    if np.ptp(times) * frequencies.min() < 2:
        raise ValueError("tone_amplitudes needs at least two periods of every tone")

    span = times - times[0]
    columns = [np.ones_like(span)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * span
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("tone_amplitudes cannot tell these tones apart in this record")
    return np.hypot(coefficients[1::2], coefficients[2::2])


def available_power_dbm(amplitude, resistance=50.0):
    """Available power of an incident wave of this peak amplitude."""
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


def tone_gain_db(times, incident, output, frequency):
    """Output over incident amplitude of one tone."""
    times, incident, output = check_record("tone_gain_db", times, incident, output)
    source = tone_amplitude(times, incident, frequency)
    if source <= 0:
        raise ValueError("tone_gain_db: the incident wave holds no tone at this frequency")
    return float(20 * np.log10(tone_amplitude(times, output, frequency) / source))


def iip3_dbm(times, incident, output, frequency1, frequency2):
    """Input IP3 per tone from a two-tone record, averaged over both third-order products."""
    times, incident, output = check_record("iip3_dbm", times, incident, output)
    lower = 2 * frequency1 - frequency2
    upper = 2 * frequency2 - frequency1
    if frequency1 == frequency2 or lower <= 0 or upper <= 0:
        raise ValueError("iip3_dbm needs two distinct tones with both products above 0 Hz")

    source1, source2 = tone_amplitudes(times, incident, [frequency1, frequency2])
    out1, out2, out_lower, out_upper = tone_amplitudes(
        times, output, [frequency1, frequency2, lower, upper])
    if min(source1, source2, out1, out2) <= 0:
        raise ValueError("iip3_dbm: a tone is missing from the record")
    if min(out_lower, out_upper) < 1e-9 * max(out1, out2):
        raise ValueError("iip3_dbm: no third-order products above the numerical floor")

    # each product referred to the input, with its gain extrapolated in log from the two tones
    gain1 = out1 / source1
    gain2 = out2 / source2
    refer_lower = out_lower * gain2 / gain1**2
    refer_upper = out_upper * gain1 / gain2**2

    # a third-order product of A1^2 A2 / A_ip3^2 gives the intercept amplitude
    intercept_lower = np.sqrt(source1**2 * source2 / refer_lower)
    intercept_upper = np.sqrt(source1 * source2**2 / refer_upper)
    return float((available_power_dbm(intercept_lower) + available_power_dbm(intercept_upper)) / 2)


def noise_figure_db(incident_with, output_with, incident_without, output_without):
    """Noise figure from the same source sequence through the model with and without its noise."""
    incident_with, output_with, incident_without, output_without = check_record(
        "noise_figure_db", incident_with, output_with, incident_without, output_without, least=1024)
    if not np.array_equal(incident_with, incident_without):
        raise ValueError("noise_figure_db: the two runs did not see the same source sequence")
    power_without = np.sum(output_without**2)
    if not power_without > 0:
        raise ValueError("noise_figure_db: no output noise without the model's own noise")
    return float(10 * np.log10(np.sum(output_with**2) / power_without))


def noise_figure_spread_db(power_with, power_without):
    """Noise figure and its standard error from the output power of equal blocks of one record."""
    power_with, power_without = check_record(
        "noise_figure_spread_db", power_with, power_without, least=4)
    if np.any(power_with <= 0) or np.any(power_without <= 0):
        raise ValueError("noise_figure_spread_db: a block holds no noise")
    figure = 10 * np.log10(power_with.sum() / power_without.sum())
    blocks = 10 * np.log10(power_with / power_without)
    spread = np.std(blocks, ddof=1) / np.sqrt(blocks.size)
    return float(figure), float(spread)
