import os

import numpy as np
import pytest

from rontemp import loop_weights as lw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
COUNT = 2 ** 16
SIGNAL_HZ = 83 * lw.CLOCK_HZ / COUNT


def tone(bin_index, amplitude, count=COUNT):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + 0.3)


def test_sqnr_of_sine_in_white_noise():
    # 0.5 sine, sigma 0.05: 0 to 100 kHz holds 1/80 of the noise, 0.125 / 3.125e-5 = 4000
    noise = np.random.default_rng(11).normal(0.0, 0.05, COUNT)
    expected = 10 * np.log10(0.125 / (0.0025 * 100e3 / 8e6))
    assert expected == pytest.approx(36.02, abs=0.01)
    assert lw.sqnr_db(tone(83, 0.5) + noise, SIGNAL_HZ) == pytest.approx(expected, abs=0.5)


def test_tone_in_band_counts_and_beyond_band_does_not():
    # 98.9 kHz at a tenth of the sine's amplitude gives 20 dB; 101.3 kHz lies outside the band
    floor = np.random.default_rng(3).normal(0.0, 1e-5, COUNT)
    inside = lw.sqnr_db(tone(83, 0.5) + tone(405, 0.05) + floor, SIGNAL_HZ)
    outside = lw.sqnr_db(tone(83, 0.5) + tone(415, 0.05) + floor, SIGNAL_HZ)
    assert inside == pytest.approx(20.0, abs=0.1)
    assert outside > 80.0


def test_sqnr_does_not_depend_on_level_sign():
    levels = tone(83, 0.5) + np.random.default_rng(5).normal(0.0, 0.05, COUNT)
    assert lw.sqnr_db(-levels, SIGNAL_HZ) == pytest.approx(lw.sqnr_db(levels, SIGNAL_HZ))


@pytest.mark.parametrize("levels, signal_hz", [
    (tone(83, 0.5), SIGNAL_HZ * 1.01),                       # not whole cycles
    (tone(83, 0.5)[:512], SIGNAL_HZ),                        # too short
    (np.append(tone(83, 0.5)[1:], np.nan), SIGNAL_HZ),       # garbled sample
    (tone(83, 0.5), 150e3),                                  # sine beyond the band
    (np.zeros(COUNT), SIGNAL_HZ),                            # nothing in it
])
def test_bad_records_fail(levels, signal_hz):
    with pytest.raises(lw.WeightsError):
        lw.sqnr_db(levels, signal_hz)


def test_tau_and_weights_as_built():
    assert lw.tau(0.4) == pytest.approx(0.376)
    assert lw.tau(0.6) == pytest.approx(0.576)
    assert lw.weights(4, 0.3) == pytest.approx((0.25, 0.6))
    assert lw.weights(2, 0.25) == pytest.approx((0.5, 1.0))


def test_worst_in_both_orders():
    assert lw.worst({0.4: 70.1, 0.6: 73.5}) == (0.4, 70.1)
    assert lw.worst({0.6: 70.1, 0.4: 73.5}) == (0.6, 70.1)
    with pytest.raises(lw.WeightsError):
        lw.worst({})


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_bitstream_is_read_in_order():
    levels = lw.parse_bitstream(read_case("loop_bitstream.txt"))
    assert levels.size == 70
    assert list(levels[:4]) == [1.0, 1.0, -1.0, 1.0]
    assert list(levels[-3:]) == [-1.0, -1.0, 1.0]


@pytest.mark.parametrize("name", ["loop_bitstream_short.txt", "loop_bitstream_garbled.txt",
                                  "loop_bitstream_unfinished.txt"])
def test_garbled_bitstreams_fail(name):
    with pytest.raises(lw.WeightsError):
        lw.parse_bitstream(read_case(name))


@pytest.mark.parametrize("ratio", [0.25, -0.25])
def test_model_density_follows_held_ratio(tmp_path, ratio):
    levels = lw.run_model(str(tmp_path), "held", ROOT, RATIO=ratio, AMPLITUDE=0.0, CLOCKS=4000, DUTY=0.4)
    assert levels.mean() == pytest.approx(ratio, abs=0.002)


def test_model_stops_on_late_decision(tmp_path):
    # 30 ns after the falling edge is past the next rising edge at 60 % duty
    with pytest.raises(lw.WeightsError, match="decision due"):
        lw.run_model(str(tmp_path), "late", ROOT, DUTY=0.6, DECIDE_NS=30.0, CLOCKS=64)


def test_model_refuses_negative_decision_delay(tmp_path):
    with pytest.raises(lw.WeightsError):
        lw.run_model(str(tmp_path), "negative", ROOT, DECIDE_NS=-5.0, CLOCKS=64)


def reference_comparator(bits, duty, ratio, amplitude, signal_hz, weights=(0.5, 0.125, 0.3)):
    """Comparator input of the loop's equations at each sample, from the model's own bits.

    Normalised to I_ref*T/C with a = 0.5, integrated by RK4 between the switch instants and the
    falling edges. The integrators leave reset at the switch instant of the first recorded bit.
    """
    period = 1.0 / lw.CLOCK_HZ
    switch = lw.SWITCH_NS * 1e-9
    omega = 2 * np.pi * signal_hz

    def slope(t, state, d):
        x1, x2 = state
        return np.array([ratio + amplitude * np.sin(omega * t) - d, 0.5 * x1 - d]) / period

    def step(state, start, stop, d, count=8):
        h = (stop - start) / count
        t = start
        for _ in range(count):
            k1 = slope(t, state, d)
            k2 = slope(t + h / 2, state + h / 2 * k1, d)
            k3 = slope(t + h / 2, state + h / 2 * k2, d)
            k4 = slope(t + h, state + h * k3, d)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += h
        return state

    state = np.zeros(2)
    values = []
    for index, d in enumerate(bits[:-1]):
        rise = (1 - duty) * period + (4 + index) * period
        state = step(state, rise + switch, rise + duty * period, d)
        values.append(weights[0] * state[1] + weights[1] * state[0] - weights[2] * d)
        state = step(state, rise + duty * period, rise + period + switch, d)
    return np.array(values)


def test_model_decides_as_the_loop_equations(tmp_path):
    signal_hz = 37e3
    bits = lw.run_model(str(tmp_path), "equations", ROOT, DUTY=0.4, RATIO=0.1, AMPLITUDE=0.5,
                        SINE_HZ=signal_hz, SETTLE=0, CLOCKS=1500)
    values = reference_comparator(bits, 0.4, 0.1, 0.5, signal_hz)
    clear = np.abs(values) > 1e-6
    assert clear.sum() > 1450
    assert np.all(np.sign(values[clear]) == bits[1:][clear])

    # the same bits against a sample at 60 % duty, or with the x1 weight doubled, disagree
    late = reference_comparator(bits, 0.6, 0.1, 0.5, signal_hz)
    assert np.mean(np.sign(late) != bits[1:]) > 0.03
    heavy = reference_comparator(bits, 0.4, 0.1, 0.5, signal_hz, weights=(0.5, 0.25, 0.3))
    assert np.mean(np.sign(heavy) != bits[1:]) > 0.03


@pytest.mark.parametrize("sets", [["4-0.3"], ["four:0.3"]])
def test_garbled_weight_set_fails(tmp_path, sets):
    assert lw.main(["--work", str(tmp_path), "--sets"] + sets) == 1
