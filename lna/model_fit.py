import numpy as np
from scipy.constants import e as CHARGE, k as BOLTZMANN, zero_Celsius
from scipy.optimize import least_squares

from lna import MeasurementError
from lna.detector import i0_inverse_log
from lna.transient import resample, tone, window_points

BAND = (0.4e9, 1.0e9)
BAND_POINTS = (0.4e9, 0.7e9, 1.0e9)
MID_BAND = 0.7e9
FIT_BAND = (0.1e9, 3e9)
TONES = (800e6, 900e6)
PERIOD = 10e-9
SOURCE_OHM = 50.0
PAD_FARAD = 200e-15
ALL_OUTPUTS = ("a", "b", "c")
# outputs of the dual-mode two-tone
OUTPUTS = ("a", "b")
# every non-empty set of enabled outputs
MODES = ("a", "b", "c", "ab", "ac", "bc", "abc")

# the low corner stays below the fitted band and the poles above the specified one
LOW_CORNER_BOUNDS = (1e6, 0.1e9)
POLE_BOUNDS = (1e9, 1e11)
ZERO_BOUNDS = (0.1e9, 1e11)
LOW_Q_BOUNDS = (0.2, 5.0)
GAIN_BOUNDS = (1e-3, 1e3)
BAND_WEIGHT = 3.0
DUAL_DEPTH_BOUNDS = (-6.0, 6.0)
DUAL_CENTRE_BOUNDS = (0.1e9, 3e9)
DUAL_Q_BOUNDS = (0.1, 10.0)
SHARED_DB_BOUNDS = (-6.0, 6.0)
COMPRESSION_DB = 1.0


def thermal_voltage(temperature_c):
    return BOLTZMANN * (zero_Celsius + temperature_c) / CHARGE


def finite(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds no finite data")
    return values


def input_match(frequency, voltage, current, band=BAND):
    """Parallel resistance and capacitance of the input admittance over the band."""
    frequency = finite("input frequency", frequency)
    admittance = finite("input admittance", current / voltage)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise MeasurementError("fewer than two input points inside the band")
    omega = 2 * np.pi * frequency[inside]
    conductance = float(np.mean(admittance[inside].real))
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise MeasurementError(f"input admittance fits no resistance and "
                               f"capacitance (G = {conductance:.4g} S, "
                               f"C = {capacitance:.4g} F)")
    return 1 / conductance, capacitance


def input_transfer(frequency, rin, cin):
    """V(rf_in) over the source emf, the model's input behind the pad and 50 ohm."""
    admittance = 1 / rin + 2j * np.pi * np.asarray(frequency) * (cin + PAD_FARAD)
    return 1 / (1 + SOURCE_OHM * admittance)


def front_shape(frequency, low_corner, low_q, pole):
    """Second-order low corner of the coupling capacitors and the stage-1 pole."""
    s = 1j * np.asarray(frequency)
    high_pass = (s / low_corner) ** 2 / (1 + s / (low_q * low_corner) + (s / low_corner) ** 2)
    return high_pass / (1 + s / pole)


def output_shape(frequency, zero, pole):
    s = 1j * np.asarray(frequency)
    return (1 + s / zero) / (1 + s / pole)


def dual_shape(frequency, depth_db, centre, q, count=1):
    """Change of out1 with count followers on beyond the first, a band-pass dip each.

    A dip of a few tenths of a dB adds up in dB, so count scales the share
    that the band-pass takes away.
    """
    s = 1j * np.asarray(frequency) / centre
    band_pass = (s / q) / (1 + s / q + s ** 2)
    return 1 - count * (1 - 10 ** (depth_db / 20)) * band_pass


def shared_shape(frequency, level_db, zero, pole):
    """Change of paths b and c when both followers on out2b are on, a shelf."""
    return 10 ** (level_db / 20) * output_shape(frequency, zero, pole)


def checked_response(frequency, response, fit_band=FIT_BAND):
    frequency = finite("response frequency", frequency)
    magnitude = finite("response", np.abs(response))
    if frequency.size != magnitude.size:
        raise MeasurementError("response and frequency differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("response frequencies do not rise")
    if frequency[0] > fit_band[0] * 1.001 or frequency[-1] < fit_band[1] * 0.999:
        raise MeasurementError(f"response does not cover {fit_band[0] / 1e9:g} "
                               f"to {fit_band[1] / 1e9:g} GHz")
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero")
    inside = (frequency >= fit_band[0]) & (frequency <= fit_band[1])
    if inside.sum() < 8:
        raise MeasurementError("fewer than eight response points to fit")
    return frequency[inside], 20 * np.log10(magnitude[inside])


def fit_levels(points, target, shape, start, lower, upper):
    """Least-squares fit in dB of shape(points, *values) to target."""
    start = np.clip(start, lower, upper)

    def residual(values):
        return 20 * np.log10(np.abs(shape(points, *values))) - target

    result = least_squares(residual, start, bounds=(lower, upper),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise MeasurementError(f"fit did not converge: {result.message}")
    return result.x, float(np.max(np.abs(result.fun)))


def fit_gain(frequency, out1, output, transfer, fit_band=FIT_BAND):
    """Gain ahead of out1 and behind it, from the source emf to out1 and to an output.

    transfer is V(rf_in) over the source emf as the model's input match gives
    it, so that the fitted shapes carry what the match leaves out. The output
    response counts three times inside the band, so that the fit spends its
    error outside it.
    """
    points, out1_level = checked_response(frequency, out1, fit_band)
    _, output_level = checked_response(frequency, output, fit_band)
    inside = (np.asarray(frequency) >= fit_band[0]) & (np.asarray(frequency) <= fit_band[1])
    transfer = np.asarray(transfer)[inside]
    weight = np.where((points >= BAND[0]) & (points <= BAND[1]), BAND_WEIGHT, 1.0)

    def levels(logs):
        gain1, corner, q, pole1, gain2, zero, pole2 = 10 ** logs
        ahead = transfer * gain1 * front_shape(points, corner, q, pole1)
        total = ahead * gain2 * output_shape(points, zero, pole2)
        return 20 * np.log10(np.abs(ahead)), 20 * np.log10(np.abs(total))

    def residual(logs):
        ahead, total = levels(logs)
        return np.concatenate((weight * (total - output_level), ahead - out1_level))

    bounds = [GAIN_BOUNDS, LOW_CORNER_BOUNDS, LOW_Q_BOUNDS, POLE_BOUNDS,
              GAIN_BOUNDS, ZERO_BOUNDS, POLE_BOUNDS]
    lower, upper = np.log10(np.transpose(bounds))
    start = np.clip(np.log10([10 ** (out1_level.max() / 20), 30e6, 0.7, 2e9,
                              10 ** ((output_level.max() - out1_level.max()) / 20),
                              3e9, 3e9]), lower, upper)
    result = least_squares(residual, start, bounds=(lower, upper),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise MeasurementError(f"gain fit did not converge: {result.message}")
    ahead, total = levels(result.x)
    in_band = weight > 1
    gain1, corner, q, pole1, gain2, zero, pole2 = (float(value) for value in 10 ** result.x)
    return {"gain1": gain1, "low_corner": corner, "low_q": q, "pole1": pole1,
            "gain2": gain2, "zero": zero, "pole2": pole2,
            "residual_db": float(np.max(np.abs(total - output_level))),
            "band_residual_db": float(np.max(np.abs(total - output_level)[in_band])),
            "out1_residual_db": float(np.max(np.abs(ahead - out1_level)))}


def fit_dual(frequency, ratio, fit_band=FIT_BAND):
    """Depth, centre and quality of the dual-mode dip from the dual over single gain."""
    points, target = checked_response(frequency, ratio, fit_band)

    def shape(points, depth, centre, q):
        return dual_shape(points, depth, 10 ** centre, 10 ** q)

    deepest = points[np.argmax(np.abs(target))]
    start = [target[np.argmax(np.abs(target))], np.log10(deepest), 0.0]
    lower = [DUAL_DEPTH_BOUNDS[0], *np.log10([DUAL_CENTRE_BOUNDS[0], DUAL_Q_BOUNDS[0]])]
    upper = [DUAL_DEPTH_BOUNDS[1], *np.log10([DUAL_CENTRE_BOUNDS[1], DUAL_Q_BOUNDS[1]])]
    values, residual = fit_levels(points, target, shape, start, lower, upper)
    return {"depth_db": float(values[0]), "centre": float(10 ** values[1]),
            "q": float(10 ** values[2]), "residual_db": residual}


def fit_behind(frequency, output, ahead, fit_band=FIT_BAND):
    """Gain, zero and pole behind out1 of another path, the part ahead held.

    ahead is the model's gain from the source emf to out1, so that the path
    meets its output from the source as the first path does. The band counts
    three times, as in fit_gain.
    """
    points, target = checked_response(frequency, output, fit_band)
    inside = (np.asarray(frequency) >= fit_band[0]) & (np.asarray(frequency) <= fit_band[1])
    ahead_level = 20 * np.log10(np.abs(np.asarray(ahead)[inside]))
    weight = np.where((points >= BAND[0]) & (points <= BAND[1]), BAND_WEIGHT, 1.0)

    def residual(logs):
        gain, zero, pole = 10 ** logs
        behind = 20 * np.log10(np.abs(gain * output_shape(points, zero, pole)))
        return weight * (ahead_level + behind - target)

    bounds = [GAIN_BOUNDS, ZERO_BOUNDS, POLE_BOUNDS]
    lower, upper = np.log10(np.transpose(bounds))
    start = np.clip(np.log10([10 ** (np.max(target - ahead_level) / 20), 3e9, 3e9]),
                    lower, upper)
    result = least_squares(residual, start, bounds=(lower, upper),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise MeasurementError(f"path fit did not converge: {result.message}")
    gain, zero, pole = (float(value) for value in 10 ** result.x)
    error = np.abs(result.fun / weight)
    return {"gain": gain, "zero": zero, "pole": pole,
            "residual_db": float(error.max()),
            "band_residual_db": float(error[weight > 1].max())}


def fit_shared(frequency, ratio, fit_band=FIT_BAND):
    """Level, zero and pole of the shelf that a second follower on out2b puts on its paths."""
    points, target = checked_response(frequency, ratio, fit_band)

    def shape(points, level, zero, pole):
        return shared_shape(points, level, 10 ** zero, 10 ** pole)

    start = [target[0], np.log10(2e9), np.log10(2e9)]
    lower = [SHARED_DB_BOUNDS[0], *np.log10([ZERO_BOUNDS[0], POLE_BOUNDS[0]])]
    upper = [SHARED_DB_BOUNDS[1], *np.log10([ZERO_BOUNDS[1], POLE_BOUNDS[1]])]
    values, residual = fit_levels(points, target, shape, start, lower, upper)
    return {"level_db": float(values[0]), "zero": float(10 ** values[1]),
            "pole": float(10 ** values[2]), "residual_db": residual}


def ahead_gain(parameters, frequency, mode):
    """Source emf to the node of the cubic (out1) with the outputs of mode enabled."""
    gain = (input_transfer(frequency, parameters["rin"], parameters["cin"])
            * parameters["gain1"]
            * front_shape(frequency, parameters["fcorner"], parameters["corner_q"],
                          parameters["fp1"]))
    if len(mode) > 1:
        gain = gain * dual_shape(frequency, parameters["dual_db"], parameters["dual_f"],
                                 parameters["dual_q"], len(mode) - 1)
    return gain


def behind_gain(parameters, frequency, output, mode=""):
    gain = parameters[f"gain_{output}"] * output_shape(
        frequency, parameters[f"fz_{output}"], parameters[f"fp2_{output}"])
    if output in "bc" and "b" in mode and "c" in mode:
        gain = gain * shared_shape(frequency, parameters["shared_db"],
                                   parameters["shared_fz"], parameters["shared_fp"])
    return gain


def model_gain(parameters, frequency, output, mode):
    """Small-signal gain from the source emf to an output enabled in mode."""
    if output not in mode or any(name not in ALL_OUTPUTS for name in mode):
        raise MeasurementError(f"out_{output} is not enabled in mode {mode!r}")
    return (ahead_gain(parameters, frequency, mode)
            * behind_gain(parameters, frequency, output, mode))


def worst(errors):
    """Largest of named errors, with its name."""
    if not errors:
        raise MeasurementError("no errors to compare")
    values = {name: float(value) for name, value in errors.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"an error is not finite: {values}")
    name = max(values, key=values.get)
    return values[name], name


def dbm_of_emf_squared(emf_squared):
    return float(10 * np.log10(emf_squared / (8 * SOURCE_OHM) / 1e-3))


def model_intercept_dbm(parameters, centre, output, dual=True, spacing=100e6):
    """Input IP3 of the model as the twotone bench takes it, dual mode with out_a and out_b.

    The tones sit at centre -/+ spacing/2 and the lower of the intercepts of
    the two IM3 products is returned.
    """
    c3 = parameters[f"c3_{output}"]
    if c3 >= 0:
        raise MeasurementError(f"c3_{output} = {c3:.4g} is not compressive")
    mode = "ab" if dual else output
    tones = (centre - spacing / 2, centre + spacing / 2)
    ahead = [abs(ahead_gain(parameters, f, mode)) for f in tones]
    result = []
    for own, other in ((0, 1), (1, 0)):
        product = 2 * tones[own] - tones[other]
        ratio = (abs(behind_gain(parameters, tones[own], output, mode))
                 / abs(behind_gain(parameters, product, output, mode))
                 / (0.75 * abs(c3) * ahead[own] * ahead[other]))
        result.append(dbm_of_emf_squared(ratio))
    return min(result)


def model_compression_dbm(parameters, frequency, output, dual=True):
    """Input power of one tone at which the model's output falls 1 dB short."""
    c3 = parameters[f"c3_{output}"]
    if c3 >= 0:
        raise MeasurementError(f"c3_{output} = {c3:.4g} is not compressive")
    shortfall = 1 - 10 ** (-COMPRESSION_DB / 20)
    amplitude_squared = shortfall * 4 / 3 / abs(c3)
    mode = "ab" if dual else output
    return dbm_of_emf_squared(amplitude_squared / abs(ahead_gain(parameters, frequency, mode)) ** 2)


def odd_tones(time, straight, inverted, frequencies, periods=1):
    """Complex amplitudes of the part odd in the tones, over the last whole periods.

    The tones and the IM3 products lie on the 100 MHz grid, so one 10 ns period
    separates them exactly.
    """
    time = finite("record time", time)
    stop = np.floor((time[-1] + 1e-15) / PERIOD) * PERIOD
    start = stop - periods * PERIOD
    if start < time[0] - 1e-15:
        raise MeasurementError(f"record from {time[0] * 1e9:.3f} ns holds "
                               f"fewer than {periods} whole periods")
    count = window_points(stop - start)
    odd = (resample(time, finite("record", straight), start, stop, count)
           - resample(time, finite("inverted record", inverted), start, stop, count)) / 2
    grid = start + (stop - start) * np.arange(count) / count
    return [2.0 * np.mean(odd * np.exp(-2j * np.pi * frequency * grid))
            for frequency in frequencies]


def cubic_products(inputs, outputs):
    """Cubic coefficients c of y = g (x + c x^3) seen by the lower and the upper IM3 product.

    inputs holds the complex tones at 800 and 900 MHz at the block's input,
    outputs the tones and the products at 700 and 1000 MHz at its output.
    The linear gain at each product frequency is taken as the geometric
    extrapolation of the gains at the tones, so a delay through the block
    drops out. A memoryless cubic gives two equal real coefficients.
    """
    x1, x2 = (complex(value) for value in inputs)
    y1, y2, low, high = (complex(value) for value in outputs)
    if min(abs(x1), abs(x2), abs(y1), abs(y2)) == 0:
        raise MeasurementError("a tone is missing from the two-tone record")
    if abs(abs(x1) / abs(x2) - 1) > 0.1:
        raise MeasurementError("the two input tones differ by more than 10%")
    g1, g2 = y1 / x1, y2 / x2
    c_low = 4 / 3 * low / (g1 ** 2 / g2 * x1 ** 2 * np.conj(x2))
    c_high = 4 / 3 * high / (g2 ** 2 / g1 * x2 ** 2 * np.conj(x1))
    if not (np.isfinite(c_low) and np.isfinite(c_high)):
        raise MeasurementError("cubic coefficient is not finite")
    return c_low, c_high


def compressive_cubic(inputs, outputs):
    """Compressive cubic coefficient that gives the larger IM3 product, and its phase.

    The products of the amplifier turn in phase with the memory of its stages,
    by up to about 100 degrees at the slow cold corner, so the real part of
    their mean can even change sign. The magnitude of the larger product sets
    the intercept, and the sign is that of compression, as the gain of the
    amplifier falls at large signal. The phase is that of the larger product from the negative
    real axis, in degrees.
    """
    larger = max(cubic_products(inputs, outputs), key=abs)
    if larger == 0:
        raise MeasurementError("the two-tone record holds no IM3 product")
    return -float(abs(larger)), float(abs(np.degrees(np.angle(-larger))))


def detector_constants(time, det_out, tone_at_output, tone_on, temperature_c,
                       frequency=900e6, window=20e-9):
    """Law constant k, tone-off level and hold time constant of the detector."""
    time = finite("detector time", time)
    det_out = finite("det_out", det_out)
    if tone_on - window < time[0] or time[-1] - window < tone_on:
        raise MeasurementError("detector record needs 20 ns before the tone "
                               "and 20 ns of tone")
    before = (time >= tone_on - window) & (time < tone_on)
    after = time >= time[-1] - window
    off_level = float(np.mean(det_out[before]))
    step = float(np.mean(det_out[after])) - off_level
    amplitude = abs(tone(time, tone_at_output, frequency, time[-1] - window, time[-1]))
    if not step > 0 or not amplitude > 0:
        raise MeasurementError(f"detector gave a step of {step * 1e3:.3f} mV "
                               f"for {amplitude * 1e3:.3f} mV of tone")
    vt = thermal_voltage(temperature_c)
    k = amplitude / (vt * i0_inverse_log(step / vt))

    # time to 1 - 1/e of the step
    rising = (time > tone_on) & (det_out > off_level + (1 - np.exp(-1)) * step)
    if not rising.any():
        raise MeasurementError("det_out never settles towards its step")
    tau = float(time[np.argmax(rising)] - tone_on)
    return {"k": float(k), "off_level": off_level, "tau": tau,
            "step": step, "amplitude": float(amplitude)}


def model_card(name, parameters):
    lines = [f".model {name} lna"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def read_card(text):
    """Parameters of a .model card written by model_card."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].lower().startswith(".model"):
        raise MeasurementError("no .model line at the start of the card")
    parameters = {}
    for line in lines[1:]:
        if not line.startswith("+"):
            raise MeasurementError(f"card line '{line}' does not continue the model")
        for item in line[1:].split():
            key, separator, value = item.partition("=")
            if not separator:
                raise MeasurementError(f"card item '{item}' holds no value")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                raise MeasurementError(f"card item '{item}' holds no number") from None
    return parameters
