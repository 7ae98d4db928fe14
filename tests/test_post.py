import shutil
from pathlib import Path

import numpy as np
import pytest

from rontemp import post
from rontemp import waveform as wave
from printed import figures

CASES = Path(__file__).parent / "cases"
PERIOD = post.CLOCK_PERIOD


def write_modulator(path, bits, held, vdd=3.3, points=20, time=None):
    """A clean modulator record: a 50% clock and a decision that moves just after each rising edge."""
    count = len(bits)
    if time is None:
        time = np.arange(count * points + 1) * PERIOD / points
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, vdd, 0.0)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    decision = np.where(np.asarray(bits)[index] == 1, vdd, 0.0)
    v1 = 0.1 * np.sin(2 * np.pi * time / (7 * PERIOD))
    v2 = 0.3 * np.cos(2 * np.pi * time / (5 * PERIOD))
    columns = [time, clock, decision, np.full_like(time, held), v1, v2, np.full_like(time, vdd)]
    with open(path / "modulator.txt", "w") as handle:
        handle.write(" time clk d ratio v1 v2 supply\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (path / "run.log").write_text("Transient analysis time = 46.0\n\nTransient timepoints = 88000\n")


def aperiodic_bits(count, seed=7):
    return list(np.random.default_rng(seed).integers(0, 2, count))


def quarter_bits(count):
    return list(np.resize([1, 1, 0, 1, 1, 0, 1, 0], count))


def test_modulator_density_known_answer(tmp_path, capsys):
    write_modulator(tmp_path, quarter_bits(440), 0.25)
    post.modulator(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["density"] == pytest.approx(0.25, abs=2e-3)
    assert found["density_error_pct"] < 0.2
    assert found["v2_rms_v"] == pytest.approx(0.2121, rel=0.01)
    assert found["cpu_s_per_clock"] == pytest.approx(0.1045, rel=0.01)
    assert found["timepoints_per_clock"] == pytest.approx(200.0, rel=0.01)


def test_bitstream_reads_each_clock_once():
    # an aperiodic stream: a read half a period or one clock late returns other bits
    bits = aperiodic_bits(60)
    time = np.arange(60 * 40 + 1) * PERIOD / 40
    clock = np.where((time % PERIOD) / PERIOD < 0.5, 3.3, 0.0)
    index = np.minimum(((time - 3e-9) // PERIOD).astype(int), 59).clip(0)
    decision = np.where(np.asarray(bits)[index] == 1, 3.3, 0.0)
    edges, read = post.bitstream(time, clock, decision, np.full_like(time, 3.3), -1e-12, 50)
    # the record starts high, so its first rising edge is the second clock's
    assert edges[0] == pytest.approx(PERIOD, abs=PERIOD / 40)
    assert list(read) == bits[1:51]


def test_aperiodic_density_known_answer(tmp_path, capsys):
    # the window is the last 400 whole clocks, 38 to 437; ones fill its first quarter, which the
    # triangle weights at 1/8, so d = 2/8 - 1
    bits = [0] * 38 + [1] * 100 + [0] * 302
    write_modulator(tmp_path, bits, -0.75)
    post.modulator(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["density"] == pytest.approx(-0.75, abs=2e-3)


def test_rms_is_weighted_by_time(tmp_path, capsys):
    # timepoints crowd where |v2| is large, as they do at clock edges; a mean over points reads high
    uniform = np.arange(440 * 8 + 1) * PERIOD / 8
    crowded = uniform[np.abs(np.cos(2 * np.pi * uniform / (5 * PERIOD))) > 0.9]
    extra = crowded[:-1] + 0.5 * np.diff(crowded)
    time = np.unique(np.concatenate([uniform, extra, extra + 1e-12]))
    write_modulator(tmp_path, quarter_bits(440), 0.25, time=time)
    post.modulator(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["v2_rms_v"] == pytest.approx(0.2121, rel=0.01)
    assert found["v1_rms_v"] == pytest.approx(0.0707, rel=0.01)


def test_log_without_timepoints_fails(tmp_path):
    write_modulator(tmp_path, quarter_bits(440), 0.25)
    (tmp_path / "run.log").write_text("Transient analysis time = 46.0\n")
    with pytest.raises(post.MeasurementError):
        post.modulator(tmp_path)


def test_modulator_swapped_sign_is_large_error(tmp_path, capsys):
    write_modulator(tmp_path, quarter_bits(440), -0.25)
    post.modulator(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["density_error_pct"] == pytest.approx(50.0, abs=0.3)


def test_modulator_too_short_fails(tmp_path):
    write_modulator(tmp_path, quarter_bits(300), 0.25)
    with pytest.raises(post.MeasurementError):
        post.modulator(tmp_path)


def test_modulator_missing_record_fails(tmp_path):
    with pytest.raises(wave.WaveformError):
        post.modulator(tmp_path)


def test_modulator_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "garbled_modulator.txt", tmp_path / "modulator.txt")
    (tmp_path / "run.log").write_text("Transient analysis time = 1.0\nTransient timepoints = 100\n")
    with pytest.raises(wave.WaveformError):
        post.modulator(tmp_path)


def test_main_reports_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["modulator"]) == 1
    assert post.main(["nothing"]) == 2
