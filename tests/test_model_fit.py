import numpy as np
import pytest

from lna import MeasurementError
from lna import model_fit


def test_one_pole_network():
    frequency = np.logspace(7, 10, 121)
    response = 8.0 / (1 + 1j * frequency / 1.2e9)
    fitted = model_fit.fit_poles(frequency, response)
    poles = sorted([fitted["pole1"], fitted["pole2"]])
    mid = fitted["gain"] * abs(model_fit.shape(0.7e9, fitted["low_corner"],
                                               fitted["pole1"], fitted["pole2"],
                                               fitted["zero"]))
    assert mid == pytest.approx(abs(response[0] / (1 + 1j * 0.7e9 / 1.2e9) * (1 + 1j * frequency[0] / 1.2e9)), rel=1e-3)
    assert fitted["residual_db"] < 0.05
    assert fitted["low_corner"] < 2e6
    # the pole is either fitted alone or split with a zero that cancels the other
    assert 1.1e9 < poles[0] < 1.3e9 or fitted["zero"] == pytest.approx(poles[0], rel=0.05)


def test_known_polynomial():
    gain, c3, amplitude = 5.0, -40.0, 0.01
    time = np.arange(0, 20.001e-9, 1e-12)
    x = amplitude * (np.sin(2 * np.pi * 800e6 * time) + np.sin(2 * np.pi * 900e6 * time))
    y = gain * (x + c3 * x ** 3)
    products = (800e6, 900e6, 700e6, 1000e6)
    inputs = model_fit.odd_tones(time, x, -x, products[:2])
    outputs = model_fit.odd_tones(time, y, -y, products)
    fitted, skew = model_fit.cubic(inputs, outputs)
    assert fitted == pytest.approx(c3, rel=0.02)
    assert skew < 0.01

    # the sign follows the polynomial
    outputs = model_fit.odd_tones(time, gain * (x - c3 * x ** 3), -gain * (x - c3 * x ** 3), products)
    assert model_fit.cubic(inputs, outputs)[0] == pytest.approx(-c3, rel=0.02)


def test_intercept_of_cubic():
    # y = x - x^3 / 3: input intercept amplitude 2 V at rf_in, 4 V of emf
    assert model_fit.intercept_dbm(-1 / 3) == pytest.approx(10 * np.log10(16 / 400 / 1e-3))
    assert model_fit.cascade_cubic(-1.0, 3.0, -2.0) == pytest.approx(-19.0)


def test_input_match():
    frequency = np.linspace(0.4e9, 1.0e9, 13)
    voltage = np.ones(13, complex)
    current = 1 / 60.0 + 2j * np.pi * frequency * 1.3e-12
    rin, cin = model_fit.input_match(frequency, voltage, current)
    assert rin == pytest.approx(60.0)
    assert cin == pytest.approx(1.3e-12)


@pytest.mark.parametrize("response", [np.full(121, np.nan), np.zeros(121), np.ones(10)])
def test_garbled_response_fails(response):
    with pytest.raises(MeasurementError):
        model_fit.fit_poles(np.logspace(7, 10, 121), response)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError):
        model_fit.cubic([0.01, 0.0], [0.05, 0.05, 1e-5, 1e-5])


def test_short_record_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        model_fit.odd_tones(time, np.sin(time), -np.sin(time), (800e6,))
