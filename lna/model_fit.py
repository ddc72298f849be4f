import numpy as np
from scipy.constants import e as CHARGE, k as BOLTZMANN, zero_Celsius
from scipy.optimize import least_squares

from lna import MeasurementError
from lna.detector import i0_inverse_log
from lna.transient import resample, tone, window_points

BAND = (0.4e9, 1.0e9)
MID_BAND = 0.7e9
POLE_FIT_RANGE = (10e6, 3e9)
TONES = (800e6, 900e6)
PERIOD = 10e-9
POLE_BOUNDS = (1e7, 1e11)
LOW_CORNER_BOUNDS = (1e3, 3e8)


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


def shape(frequency, low_corner, pole1, pole2, zero):
    """Second-order high-pass corner, two real poles and a real zero.

    The input, second-stage and output coupling capacitors give the low
    corner, two of them close together, so it falls at 40 dB a decade. The
    zero above the first pole follows the slow fall of stage 1 from its peak
    near 150 MHz.
    """
    s = 1j * frequency
    high_pass = (s / low_corner) / (1 + s / low_corner)
    return high_pass ** 2 * (1 + s / zero) / (1 + s / pole1) / (1 + s / pole2)


def first_crossing(frequency, level, threshold):
    """First frequency at which the level falls below the threshold."""
    indices = np.flatnonzero(level < threshold)
    if indices.size == 0:
        return None
    index = indices[0]
    if index == 0:
        return float(frequency[0])
    f0, f1 = frequency[index - 1], frequency[index]
    l0, l1 = level[index - 1], level[index]
    return float(f0 * (f1 / f0) ** ((threshold - l0) / (l1 - l0)))


def fit_poles(frequency, response, mid=MID_BAND, fit_range=POLE_FIT_RANGE):
    """Gain, low corner, poles and zero whose magnitude follows the response.

    The gain is set so that the fit meets the response exactly at mid band,
    the frequency that the model is held to.
    """
    frequency = finite("response frequency", frequency)
    magnitude = finite("response", np.abs(response))
    if frequency.size != magnitude.size:
        raise MeasurementError("response and frequency differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("response frequencies do not rise")
    if not frequency[0] <= mid <= frequency[-1]:
        raise MeasurementError(f"response does not reach {mid / 1e9:g} GHz")
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero")
    inside = (frequency >= fit_range[0]) & (frequency <= fit_range[1])
    if inside.sum() < 8:
        raise MeasurementError("fewer than eight response points to fit")

    level = 20 * np.log10(magnitude)
    reference = float(np.interp(np.log(mid), np.log(frequency), level))

    # start from the -3 db points on either side of mid band
    above, below = frequency > mid, frequency < mid
    upper = first_crossing(frequency[above], level[above], reference - 3) or 3e9
    lower = first_crossing(frequency[below][::-1], level[below][::-1], reference - 3) or 1e6
    start = np.log10([np.clip(lower, *LOW_CORNER_BOUNDS), np.clip(upper, *POLE_BOUNDS),
                      np.clip(3 * upper, *POLE_BOUNDS), np.clip(10 * upper, *POLE_BOUNDS)])

    points, target = frequency[inside], level[inside]

    def residual(logs):
        values = 10 ** logs
        model = 20 * np.log10(np.abs(shape(points, *values)))
        model_mid = 20 * np.log10(np.abs(shape(mid, *values)))
        return model - model_mid + reference - target

    lower_bounds = np.log10([LOW_CORNER_BOUNDS[0], *[POLE_BOUNDS[0]] * 3])
    upper_bounds = np.log10([LOW_CORNER_BOUNDS[1], *[POLE_BOUNDS[1]] * 3])
    result = least_squares(residual, start, bounds=(lower_bounds, upper_bounds),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise MeasurementError(f"pole fit did not converge: {result.message}")
    corner, pole1, pole2, zero = 10 ** result.x
    pole1, pole2 = sorted((pole1, pole2))
    gain = 10 ** (reference / 20) / abs(shape(mid, corner, pole1, pole2, zero))
    return {"gain": float(gain), "low_corner": float(corner),
            "pole1": float(pole1), "pole2": float(pole2), "zero": float(zero),
            "residual_db": float(np.max(np.abs(result.fun)))}


def odd_tones(time, straight, inverted, frequencies, periods=2):
    """Complex amplitudes of the part odd in the tones, over the last whole periods."""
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


def cubic(inputs, outputs):
    """Cubic coefficient c of y = g (x + c x^3) from a two-tone record.

    inputs holds the complex tones at 800 and 900 MHz at the block's input,
    outputs the tones and the products at 700 and 1000 MHz at its output.
    The linear gain at each product frequency is taken as the geometric
    extrapolation of the gains at the tones, so a delay through the block
    drops out. Both products are used and their mean is returned with the
    share of it that is out of phase with a memoryless cubic.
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
    mean = (c_low + c_high) / 2
    if not np.isfinite(mean):
        raise MeasurementError("cubic coefficient is not finite")
    return float(mean.real), float(abs(mean.imag) / abs(mean))


def cascade_cubic(c_first, gain_first, c_second):
    """Cubic coefficient of two blocks in cascade, referred to the first's input."""
    return c_first + abs(gain_first) ** 2 * c_second


def intercept_dbm(c3, gain_to_source=0.5, resistance=50.0):
    """IIP3 of y = x + c3 x^3 as available power from the source.

    gain_to_source is the input voltage over the source emf (0.5 when matched).
    """
    if c3 >= 0:
        return np.inf
    amplitude = np.sqrt(4 / 3 / abs(c3)) / gain_to_source
    return float(10 * np.log10(amplitude ** 2 / (8 * resistance) / 1e-3))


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
