import numpy as np
import pytest

from lna import MeasurementError
from lna import model_fit

FREQUENCY = np.logspace(7, 10, 121)
KNOWN = {"gain1": 12.0, "low_corner": 40e6, "low_q": 0.8, "pole1": 1.3e9,
         "gain2": 0.9, "zero": 5e9, "pole2": 2.5e9}


def card(**changes):
    parameters = {"rin": 55.0, "cin": 1.2e-12, "gain1": 12.0, "fcorner": 40e6,
                  "corner_q": 0.8, "fp1": 1.3e9, "dual_db": -0.15, "dual_f": 1.2e9,
                  "dual_q": 0.6, "c3_a": -0.8, "c3_b": -0.8, "c3_c": -0.8,
                  "gain_a": 0.9, "gain_b": 0.9, "gain_c": 0.9, "fz_a": 5e9, "fz_b": 5e9,
                  "fz_c": 5e9, "fp2_a": 2.5e9, "fp2_b": 2.5e9, "fp2_c": 2.5e9,
                  "shared_db": -0.1, "shared_fz": 1.2e9, "shared_fp": 1.3e9}
    parameters.update(changes)
    return parameters


def known_network(frequency=FREQUENCY):
    transfer = model_fit.input_transfer(frequency, 55.0, 1.2e-12)
    out1 = transfer * KNOWN["gain1"] * model_fit.front_shape(
        frequency, KNOWN["low_corner"], KNOWN["low_q"], KNOWN["pole1"])
    output = out1 * KNOWN["gain2"] * model_fit.output_shape(frequency, KNOWN["zero"],
                                                            KNOWN["pole2"])
    return transfer, out1, output


def test_known_network_is_recovered():
    transfer, out1, output = known_network()
    fitted = model_fit.fit_gain(FREQUENCY, out1, output, transfer)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert fitted["residual_db"] < 0.01
    assert fitted["out1_residual_db"] < 0.01


def test_low_corner_stays_below_the_fitted_band():
    # a one-pole response with no low corner at all: the corner may not move into the band
    transfer = np.ones(FREQUENCY.size)
    out1 = 10 / (1 + 1j * FREQUENCY / 1.5e9)
    fitted = model_fit.fit_gain(FREQUENCY, out1, out1 * 0.8, transfer)
    assert fitted["low_corner"] <= model_fit.LOW_CORNER_BOUNDS[1]
    assert fitted["pole1"] == pytest.approx(1.5e9, rel=0.05)
    assert fitted["pole1"] >= model_fit.POLE_BOUNDS[0]
    assert fitted["pole2"] >= model_fit.POLE_BOUNDS[0]


def test_model_gain_follows_its_parts():
    parameters = card()
    _, _, output = known_network()
    # same network, rf_in from the same input match
    for name in "abc":
        assert np.allclose(model_fit.model_gain(parameters, FREQUENCY, name, name), output)
    ratio = (model_fit.model_gain(parameters, 1.2e9, "b", "ab")
             / model_fit.model_gain(parameters, 1.2e9, "b", "b"))
    assert 20 * np.log10(abs(ratio)) == pytest.approx(-0.15, abs=1e-9)


def level_db(parameters, frequency, output, mode, reference):
    return 20 * np.log10(abs(model_fit.model_gain(parameters, frequency, output, mode)
                             / model_fit.model_gain(parameters, frequency, output, reference)))


def test_every_follower_beyond_the_first_adds_the_dip():
    parameters = card(shared_db=0.0, shared_fz=1e9, shared_fp=1e9)
    for mode in ("ab", "ac", "bc"):
        assert level_db(parameters, 1.2e9, mode[0], mode, mode[0]) == \
            pytest.approx(-0.15, abs=1e-9)
    # two dips of a tenth of a dB or so add up in dB within a few thousandths
    assert level_db(parameters, 1.2e9, "a", "abc", "a") == pytest.approx(-0.30, abs=0.005)


def test_shared_second_stage_moves_only_b_and_c():
    parameters = card(dual_db=0.0)
    # the shelf: its level at low frequency, level times pole over zero at high
    assert level_db(parameters, 1e6, "b", "bc", "b") == pytest.approx(-0.1, abs=1e-4)
    high = -0.1 + 20 * np.log10(1.3 / 1.2)
    assert level_db(parameters, 1e12, "c", "bc", "c") == pytest.approx(high, abs=1e-3)
    assert level_db(parameters, 0.7e9, "b", "abc", "b") == \
        pytest.approx(level_db(parameters, 0.7e9, "b", "bc", "b"), abs=1e-12)
    for mode in ("ab", "ac", "abc"):
        assert level_db(parameters, 0.7e9, "a", mode, "a") == pytest.approx(0.0, abs=1e-12)
    assert level_db(parameters, 0.7e9, "b", "ab", "b") == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("output, mode", [("c", "ab"), ("a", ""), ("a", "ad")])
def test_gain_of_an_output_that_is_off_fails(output, mode):
    with pytest.raises(MeasurementError):
        model_fit.model_gain(card(), 0.7e9, output, mode)


def test_path_behind_a_held_front_end_is_recovered():
    transfer, out1, _ = known_network()
    output = out1 * 0.85 * model_fit.output_shape(FREQUENCY, 7e9, 2.0e9)
    fitted = model_fit.fit_behind(FREQUENCY, output, out1)
    assert fitted["gain"] == pytest.approx(0.85, rel=0.01)
    assert fitted["zero"] == pytest.approx(7e9, rel=0.05)
    assert fitted["pole"] == pytest.approx(2.0e9, rel=0.02)
    assert fitted["residual_db"] < 0.01 and fitted["band_residual_db"] < 0.01


def test_shared_shelf_is_recovered():
    ratio = model_fit.shared_shape(FREQUENCY, -0.12, 1.6e9, 1.8e9)
    fitted = model_fit.fit_shared(FREQUENCY, ratio)
    assert fitted["level_db"] == pytest.approx(-0.12, abs=0.005)
    # a shallow shelf fixes the ratio of pole to zero far better than either
    assert fitted["pole"] / fitted["zero"] == pytest.approx(1.8 / 1.6, rel=0.01)
    assert fitted["residual_db"] < 0.01


def test_dual_dip_is_recovered():
    ratio = model_fit.dual_shape(FREQUENCY, -0.2, 1.1e9, 0.7)
    fitted = model_fit.fit_dual(FREQUENCY, ratio)
    assert fitted["depth_db"] == pytest.approx(-0.2, abs=0.005)
    assert fitted["centre"] == pytest.approx(1.1e9, rel=0.03)
    assert fitted["q"] == pytest.approx(0.7, rel=0.05)


def test_intercept_rises_by_the_loss_of_the_pole_ahead():
    # the output part is flat, so only the gain ahead of the cubic counts
    flat = {"fz_a": 4e9, "fp2_a": 4e9}
    centre = 850e6
    fast = model_fit.model_intercept_dbm(card(fp1=1e12, **flat), centre, "a", dual=False)
    slow = model_fit.model_intercept_dbm(card(fp1=0.6e9, **flat), centre, "a", dual=False)
    loss = sum(10 * np.log10(1 + (f / 0.6e9) ** 2) for f in (800e6, 900e6)) / 2
    assert slow - fast == pytest.approx(loss, abs=1e-4)
    assert loss > 3


def test_intercept_of_cubic_behind_a_pole_from_a_record():
    # tones pass a known pole, then y = g (u + c u^3); the cubic is found at the pole's output
    pole, c3, gain, amplitude = 0.6e9, -0.8, 0.9, 0.02
    time = np.arange(0, 20.001e-9, 1e-12)
    x = amplitude * (np.sin(2 * np.pi * 800e6 * time) + np.sin(2 * np.pi * 900e6 * time))
    u = sum(amplitude * abs(1 / (1 + 1j * f / pole))
            * np.sin(2 * np.pi * f * time + np.angle(1 / (1 + 1j * f / pole)))
            for f in (800e6, 900e6))
    y = gain * (u + c3 * u ** 3)
    products = (800e6, 900e6, 700e6, 1000e6)
    for fitted in model_fit.cubic_products(model_fit.odd_tones(time, u, -u, products[:2]),
                                           model_fit.odd_tones(time, y, -y, products)):
        assert fitted == pytest.approx(c3, rel=0.02)

    # referred to the input, the record's own intercept rises by the pole's loss
    inputs = model_fit.odd_tones(time, x, -x, products[:2])
    outputs = model_fit.odd_tones(time, y, -y, products)
    referred = np.mean(model_fit.cubic_products(inputs, outputs)).real
    loss = np.sqrt(abs(1 + 1j * 800e6 / pole) * abs(1 + 1j * 900e6 / pole))
    assert referred == pytest.approx(c3 / loss ** 2, rel=0.03)


def test_compression_sits_below_the_intercept():
    parameters = card()
    for frequency in (0.4e9, 1.0e9):
        iip3 = model_fit.model_intercept_dbm(parameters, frequency, "a", spacing=1e3)
        p1db = model_fit.model_compression_dbm(parameters, frequency, "a")
        assert iip3 - p1db == pytest.approx(9.64, abs=0.01)
    # the stage-1 pole lowers the gain ahead of the cubic at 1 GHz
    assert (model_fit.model_compression_dbm(parameters, 1.0e9, "a")
            > model_fit.model_compression_dbm(parameters, 0.4e9, "a"))


def test_expanding_cubic_fails():
    with pytest.raises(MeasurementError):
        model_fit.model_intercept_dbm(card(c3_a=0.5), 850e6, "a")
    with pytest.raises(MeasurementError):
        model_fit.model_compression_dbm(card(c3_b=0.0), 850e6, "b")


def test_known_polynomial():
    gain, c3, amplitude = 5.0, -40.0, 0.01
    time = np.arange(0, 20.001e-9, 1e-12)
    x = amplitude * (np.sin(2 * np.pi * 800e6 * time) + np.sin(2 * np.pi * 900e6 * time))
    y = gain * (x + c3 * x ** 3)
    products = (800e6, 900e6, 700e6, 1000e6)
    inputs = model_fit.odd_tones(time, x, -x, products[:2])
    outputs = model_fit.odd_tones(time, y, -y, products)
    for fitted in model_fit.cubic_products(inputs, outputs):
        assert fitted == pytest.approx(c3, rel=0.02)
    assert model_fit.compressive_cubic(inputs, outputs)[0] == pytest.approx(c3, rel=0.02)

    # the sign follows the polynomial
    outputs = model_fit.odd_tones(time, gain * (x - c3 * x ** 3), -gain * (x - c3 * x ** 3), products)
    for fitted in model_fit.cubic_products(inputs, outputs):
        assert fitted == pytest.approx(-c3, rel=0.02)


def test_input_match():
    frequency = np.linspace(0.4e9, 1.0e9, 13)
    voltage = np.ones(13, complex)
    current = 1 / 60.0 + 2j * np.pi * frequency * 1.3e-12
    rin, cin = model_fit.input_match(frequency, voltage, current)
    assert rin == pytest.approx(60.0)
    assert cin == pytest.approx(1.3e-12)
    # matched 50 ohm without capacitance gives half the emf at rf_in
    assert model_fit.input_transfer(0.0, 50.0, 0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_error_in_either_order(order):
    errors = dict(zip(("a", "b"), order))
    value, name = model_fit.worst(errors)
    assert value == 0.3
    assert name == ("a" if order[0] == 0.3 else "b")


@pytest.mark.parametrize("errors", [{}, {"a": np.nan, "b": 0.1}])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(MeasurementError):
        model_fit.worst(errors)


@pytest.mark.parametrize("response", [np.full(121, np.nan), np.zeros(121), np.ones(10)])
def test_garbled_response_fails(response):
    transfer = np.ones(121)
    with pytest.raises(MeasurementError):
        model_fit.fit_gain(FREQUENCY, response, np.ones(121), transfer)
    with pytest.raises(MeasurementError):
        model_fit.fit_dual(FREQUENCY, response)
    with pytest.raises(MeasurementError):
        model_fit.fit_behind(FREQUENCY, response, transfer)
    with pytest.raises(MeasurementError):
        model_fit.fit_shared(FREQUENCY, response)


def test_response_short_of_the_band_fails():
    frequency = np.logspace(7, 9, 81)
    with pytest.raises(MeasurementError):
        model_fit.fit_gain(frequency, np.ones(81), np.ones(81), np.ones(81))


def test_card_round_trip_and_garbled_card():
    parameters = card()
    assert model_fit.read_card(model_fit.model_card("lna_fitted", parameters)) == \
        pytest.approx(parameters)
    for text in ("", "+ rin=50\n", ".model x lna\n+ rin\n", ".model x lna\n+ rin=fifty\n"):
        with pytest.raises(MeasurementError):
            model_fit.read_card(text)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError):
        model_fit.compressive_cubic([0.01, 0.0], [0.05, 0.05, 1e-5, 1e-5])


def test_short_record_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        model_fit.odd_tones(time, np.sin(time), -np.sin(time), (800e6,))


def two_tone_products(c_low, c_high, x=(0.02, 0.02), gain=0.8):
    """Tones at the input and tones and products at the output of y = g (x + c x^3)."""
    x1, x2 = x
    low = 0.75 * c_low * gain * x1 ** 2 * x2
    high = 0.75 * c_high * gain * x2 ** 2 * x1
    return [x1, x2], [gain * x1, gain * x2, low, high]


def test_compressive_cubic_of_a_memoryless_cubic():
    inputs, outputs = two_tone_products(-0.8, -0.8)
    c3, phase = model_fit.compressive_cubic(inputs, outputs)
    assert c3 == pytest.approx(-0.8)
    assert phase == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("products", [(-0.6, 1.0j), (1.0j, -0.6)])
def test_compressive_cubic_takes_the_larger_product_in_either_order(products):
    # a product turned by 90 degrees, as memory in the stages turns it
    inputs, outputs = two_tone_products(*products)
    c3, phase = model_fit.compressive_cubic(inputs, outputs)
    assert c3 == pytest.approx(-1.0)
    assert phase == pytest.approx(90.0)
    assert model_fit.cubic_products(inputs, outputs) == pytest.approx(products)


def test_two_tone_without_products_fails():
    inputs, outputs = two_tone_products(0.0, 0.0)
    with pytest.raises(MeasurementError):
        model_fit.compressive_cubic(inputs, outputs)
