import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PORT_OHMS = 50.0
GAIN_FREQ_HZ = 2.44e9
# orders of lna_model's output limiter, y = w / (1 + |w / limit|^order)^(1 / order), among which
# the fit chooses at each corner
KNEE_ORDERS = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
LIMIT_RANGE_V = (0.01, 10.0)


def _real_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not a list of numbers") from failure
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def _paired(first_name, first, second_name, second, least, fit):
    first = _real_array(first_name, first)
    second = _real_array(second_name, second)
    if first.shape != second.shape:
        raise ValueError(f"{first_name} and {second_name} differ in length")
    if first.size < least:
        raise ValueError(f"{fit} needs at least {least} points")
    return first, second


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not a number: {value!r}") from failure
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def band_pass_db(frequencies, centre_hz, q, peak_db):
    """Magnitude in dB of a second-order band-pass of peak gain peak_db."""
    frequencies = np.asarray(frequencies, dtype=float)
    detune = frequencies / centre_hz - centre_hz / frequencies
    return peak_db - 10 * np.log10(1 + (q * detune) ** 2)


def _linearised_band_pass(frequencies, gain_db):
    # 1/|H|^2 = a + b x^2 + c / x^2 is linear in a, b and c. each row is divided by its own
    # 1/|H|^2 so that the fit weighs relative errors, which are errors in dB
    reference = math.sqrt(frequencies[0] * frequencies[-1])
    x = frequencies / reference
    inverse_power = 10 ** (-gain_db / 10)
    basis = np.column_stack([np.ones_like(x), x ** 2, x ** -2]) / inverse_power[:, None]
    (a, b, c), *_ = np.linalg.lstsq(basis, np.ones_like(x), rcond=None)
    if not (b > 0 and c > 0):
        raise ValueError("the response has no band-pass shape over the given frequencies")
    cross = math.sqrt(b * c)
    if a + 2 * cross <= 0:
        raise ValueError("the response has no band-pass shape over the given frequencies")
    centre_hz = reference * (c / b) ** 0.25
    q = math.sqrt(cross / (a + 2 * cross))
    peak_db = -10 * math.log10(a + 2 * cross)
    return centre_hz, q, peak_db


def fit_band_pass(frequencies, gain_db, anchor_hz=None, band=None, iterations=60):
    """Centre, quality and rms misfit in dB of a second-order band-pass fitted to gain_db.

    With anchor_hz the curve is held to the measured gain at that frequency, as the model
    scales its filter, and only centre and quality are fitted. The misfit is taken over the
    points inside band (low, high), or over every point when band is None.
    """
    frequencies, gain_db = _paired("frequencies", frequencies, "gain_db", gain_db, 5, "a band-pass fit")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    order = np.argsort(frequencies, kind="stable")
    frequencies = frequencies[order]
    gain_db = gain_db[order]
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies repeat")

    if anchor_hz is not None:
        anchor_hz = _finite("anchor_hz", anchor_hz)
        if not frequencies[0] <= anchor_hz <= frequencies[-1]:
            raise ValueError("anchor_hz lies outside the fitted frequencies")
        anchor_db = float(np.interp(anchor_hz, frequencies, gain_db))
    if band is None:
        inside = np.ones(frequencies.size, dtype=bool)
    else:
        low, high = (_finite("band edge", edge) for edge in band)
        inside = (frequencies >= low) & (frequencies <= high)
        if np.count_nonzero(inside) < 2:
            raise ValueError("fewer than 2 points lie inside the band")

    def curve(parameters):
        centre_hz, q = math.exp(parameters[0]), math.exp(parameters[1])
        if anchor_hz is None:
            peak_db = parameters[2]
        else:
            peak_db = anchor_db - float(band_pass_db(anchor_hz, centre_hz, q, 0.0))
        return band_pass_db(frequencies, centre_hz, q, peak_db)

    # start from the linear fit, then damped gauss-newton on the dB residuals
    centre_hz, q, peak_db = _linearised_band_pass(frequencies, gain_db)
    parameters = np.array([math.log(centre_hz), math.log(q), peak_db])
    if anchor_hz is not None:
        parameters = parameters[:2]
    residual = curve(parameters) - gain_db
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((frequencies.size, parameters.size))
        present = curve(parameters)
        for index in range(parameters.size):
            step = 1e-6 * max(1.0, abs(parameters[index]))
            shifted = parameters.copy()
            shifted[index] += step
            jacobian[:, index] = (curve(shifted) - present) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = parameters + change
            try:
                trial_residual = curve(trial) - gain_db
            except OverflowError:
                damping *= 10
                continue
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                break
            damping *= 10
        else:
            break
        improvement = cost - trial_cost
        parameters, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-9)
        if improvement <= 1e-14 * (1 + cost):
            break

    centre_hz, q = math.exp(parameters[0]), math.exp(parameters[1])
    if not (math.isfinite(centre_hz) and math.isfinite(q) and centre_hz > 0 and q > 0):
        raise ValueError("the band-pass fit did not converge")
    misfit_db = math.sqrt(float(np.mean(residual[inside] ** 2)))
    return centre_hz, q, misfit_db


def fit_c3(incident_amplitudes, output_amplitudes):
    """Third-order coefficient (1/V^2) of u = x + c3 x^3 from the gain at several levels.

    The fundamental gain at incident amplitude A is g1 (1 + 0.75 c3 A^2), fitted by least
    squares over the levels.
    """
    incident, output = _paired("incident_amplitudes", incident_amplitudes,
                               "output_amplitudes", output_amplitudes, 3, "a c3 fit")
    if np.any(incident <= 0) or np.any(output <= 0):
        raise ValueError("amplitudes must be positive")

    # sorted, so that the levels give the same figure in any order
    order = np.lexsort((output, incident))
    incident = incident[order]
    output = output[order]
    if np.unique(incident).size < 2:
        raise ValueError("a c3 fit needs at least 2 distinct levels")

    gain = output / incident
    basis = np.column_stack([np.ones_like(incident), incident ** 2])
    (small_signal, slope), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    if small_signal <= 0:
        raise ValueError("the fitted small-signal gain is not positive")
    return float(slope / (0.75 * small_signal))


def iip3_from_c3(c3_per_v2):
    """Input IP3 in dBm of available power per tone, from the incident-wave c3."""
    c3 = _finite("c3_per_v2", c3_per_v2)
    if c3 == 0:
        return math.inf
    amplitude_squared = 4 / (3 * abs(c3))
    watts = amplitude_squared / (2 * PORT_OHMS)
    return 10 * math.log10(watts / 1e-3)


def noise_density(nf_db):
    """Input-referred one-sided noise density (V^2/Hz) on the incident wave."""
    nf_db = _finite("nf_db", nf_db)
    if nf_db < 0:
        raise ValueError(f"a noise figure below 0 dB is no physical figure: {nf_db}")
    return (10 ** (nf_db / 10) - 1) * BOLTZMANN * REFERENCE_KELVIN * PORT_OHMS


def limited_fundamental(amplitude, limit_v, order, points=1024):
    """Fundamental amplitude of a sine of this amplitude through lna_model's output limiter."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    wave = amplitude * np.cos(phase)
    limited = wave / (1 + np.abs(wave / limit_v) ** order) ** (1 / order)
    return 2 * float(np.mean(limited * np.cos(phase)))


def fit_out_limit(incident_amplitudes, output_amplitudes, c3_per_v2):
    """Output limit (V) and knee order that take the model's compression onto a tone sweep's.

    The first level must be small: the sweep's gain there is taken as the linear gain.
    """
    incident, output = _paired("incident_amplitudes", incident_amplitudes, "output_amplitudes",
                               output_amplitudes, 3, "an output limit fit")
    c3 = _finite("c3_per_v2", c3_per_v2)
    if np.any(incident <= 0) or np.any(output <= 0):
        raise ValueError("an output limit fit needs positive amplitudes")
    order = np.argsort(incident)
    incident, output = incident[order], output[order]
    linear = output[0] / (incident[0] * (1 + 0.75 * c3 * incident[0] ** 2))
    core = linear * incident * (1 + 0.75 * c3 * incident ** 2)
    if np.all(output >= core * 10 ** (-0.1 / 20)):
        raise ValueError("the sweep never compresses by 0.1 dB, so it sets no output limit")

    def misfit(limit_v, knee):
        model = np.array([limited_fundamental(amplitude, limit_v, knee) for amplitude in core])
        return float(np.sum((20 * np.log10(model / output)) ** 2))

    # golden section on the logarithm of the limit, for each order
    best = None
    for knee in KNEE_ORDERS:
        low, high = (math.log(value) for value in LIMIT_RANGE_V)
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            first, second = high - ratio * (high - low), low + ratio * (high - low)
            if misfit(math.exp(first), knee) < misfit(math.exp(second), knee):
                high = second
            else:
                low = first
        limit_v = math.exp((low + high) / 2)
        error = misfit(limit_v, knee)
        if best is None or error < best[0]:
            best = (error, limit_v, knee)
    _, limit_v, knee = best
    if not LIMIT_RANGE_V[0] * 1.01 < limit_v < LIMIT_RANGE_V[1] / 1.01:
        raise ValueError(f"the output limit fit ran to the edge of its range ({limit_v:.3g} V)")
    return limit_v, knee


def p1db_dbm(levels_dbm, gains_db):
    """Input level at which the gain has fallen 1 dB from the gain at the lowest level."""
    levels, gains = _paired("levels_dbm", levels_dbm, "gains_db", gains_db, 2, "a compression point")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("a compression point needs distinct levels")
    loss = gains[0] - gains
    for index in range(1, levels.size):
        if loss[index] >= 1.0:
            if loss[index - 1] >= 1.0:
                raise ValueError("the gain had fallen 1 dB before the second level")
            fraction = (1.0 - loss[index - 1]) / (loss[index] - loss[index - 1])
            return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
    raise ValueError(f"the gain falls {loss.max():.2f} dB at most, short of 1 dB")


def model_parameters(figures, time_step_s, seed, band=(2.40e9, 2.48e9)):
    """Parameters of the model in the order of its parameter file, from the transistor runs."""
    time_step_s = _finite("time_step_s", time_step_s)
    if time_step_s <= 0:
        raise ValueError("time_step_s must be positive")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer: {seed!r}")
    try:
        gain_db = _finite("gain_ac_db", figures["gain_ac_db"])
        sweep_hz = figures["sweep_hz"]
        sweep_gain_db = figures["sweep_gain_db"]
        incident = figures["incident_v"]
        output = figures["output_v"]
        nf_db = figures["nf_db"]
        code_gains = _real_array("gain_ac_code_db", figures["gain_ac_code_db"])
        code_noise = _real_array("nf_code_db", figures["nf_code_db"])
        swept_incident = figures["compression_incident_v"]
        swept_output = figures["compression_output_v"]
    except KeyError as missing:
        raise ValueError(f"the transistor figures lack {missing}") from missing
    if code_gains.size != 4 or code_noise.size != 4:
        raise ValueError("the transistor figures need the gain and noise figure of codes 0 to 3")

    centre_hz, q, _ = fit_band_pass(sweep_hz, sweep_gain_db, anchor_hz=GAIN_FREQ_HZ, band=band)
    c3_per_v2 = fit_c3(incident, output)
    limit_v, knee = out_limit_or_none(swept_incident, swept_output, c3_per_v2)
    return {
        "time_step_s": time_step_s,
        "gain_db": gain_db,
        "gain_freq_hz": GAIN_FREQ_HZ,
        "centre_hz": centre_hz,
        "q": q,
        "c3_per_v2": c3_per_v2,
        "noise_v2_per_hz": noise_density(nf_db),
        "seed": int(seed),
        "gain_db_code1": float(code_gains[1]),
        "gain_db_code2": float(code_gains[2]),
        "gain_db_code3": float(code_gains[3]),
        "noise_v2_per_hz_code1": noise_density(code_noise[1]),
        "noise_v2_per_hz_code2": noise_density(code_noise[2]),
        "noise_v2_per_hz_code3": noise_density(code_noise[3]),
        "out_limit_v": limit_v,
        "out_knee_order": knee,
    }


def out_limit_or_none(incident_amplitudes, output_amplitudes, c3_per_v2):
    """The fitted output limit and knee order, or the top of the limit's range where the sweep
    sets none.

    A circuit that never compresses in the sweep (a broken one, such as a fault) still gets a
    model of its gain, and the bench then prints no compression figures.
    """
    try:
        return fit_out_limit(incident_amplitudes, output_amplitudes, c3_per_v2)
    except ValueError as failure:
        if "sets no output limit" not in str(failure):
            raise
        # the sharpest knee, which leaves every swing under the limit the least compressed
        return LIMIT_RANGE_V[1], KNEE_ORDERS[-1]
