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
