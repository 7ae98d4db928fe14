from pathlib import Path

import numpy as np
import pytest

from rontemp import post
from rontemp import trim
from rontemp import waveform as wave
from printed import figures

CASES = Path(__file__).parent / "cases"
PERIOD = post.CLOCK_PERIOD
POINTS = 16
VDD = 3.3
VDD_DIG = 1.2
COLUMNS = ("clkpin rstpin caldone clk d q qb trim4 trim3 trim2 trim1 trim0 "
           "supply supplydig isupply ir1 ir2 v1 v2").split()


def loop_record(ratio, gain, clocks, release_clock, done_clock, code, latch_delay, c1=3.125e-12,
                iref=10e-6, supply_current=150e-6):
    """A continuous-time second-order loop with the plan's scaling, sampled finely."""
    gm_a = gain * c1 / PERIOD
    c2 = c1
    dt = PERIOD / POINTS
    x1 = x2 = 0.0
    decision = previous = -1.0
    rows = []
    for k in range(clocks):
        running = k > done_clock + 1
        if running:
            predicted = x2 / (iref * PERIOD / c2) + 0.5 * x1 / (iref * PERIOD / c1) - decision
            next_decision = 1.0 if predicted > 0 else -1.0
        else:
            next_decision = decision
        for step in range(POINTS):
            t = (k * POINTS + step) * dt
            phase = step / POINTS
            # edges land exactly on the clock instant: half swing at step 0
            bit = VDD if decision > 0 else 0.0
            if step == 0 and k > 0 and decision != previous:
                bit = VDD / 2
            latched = next_decision if phase * PERIOD >= latch_delay else decision
            rows.append([
                t,
                VDD_DIG if phase < 0.5 else 0.0,
                VDD_DIG if k >= release_clock else 0.0,
                VDD_DIG if k > done_clock else 0.0,
                VDD / 2 if step == 0 else (VDD if phase < 0.5 else 0.0),
                bit,
                VDD if latched > 0 else 0.0,
                0.0 if latched > 0 else VDD,
                *[VDD_DIG if (code >> b) & 1 else 0.0 for b in range(4, -1, -1)],
                VDD, VDD_DIG, supply_current,
                -iref * (1 + ratio) / 2, iref * (1 - ratio) / 2,
                x1, x2,
            ])
            if running:
                step_v1 = (ratio - decision) * iref * dt / c1
                x2 += (gm_a * (x1 + 0.5 * step_v1) - decision * iref) * dt / c2
                x1 += step_v1
        previous, decision = decision, next_decision
    return np.array(rows)


def write(path, name, rows, columns=COLUMNS):
    with open(path / f"{name}.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (path / "run.log").write_text(RUN_LOG)


# Stops as the whole-circuit decks print them: time, accepted, rejected, CPU seconds.
MARKS = [("release", "1.2E-05", 3000, 600, 60.0), ("calibrated", "1.6E-05", 15800, 3800, 316.0),
         ("converting", "1.65E-05", 17000, 4100, 350.0), ("end", "19e-6", 20600, 4500, 450.0)]
RUN_LOG = "".join(f"phase_mark {name} {at}\n\nAccepted timepoints = {accepted}\n\n"
                  f"Rejected timepoints = {rejected}\n\nTransient analysis time = {seconds}\n\n"
                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                  for name, at, accepted, rejected, seconds in MARKS)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 2.0, 0.0, 4.0])
    assert wave.rising_edges(time, level, 1.0) == pytest.approx([0.5, 2.25])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert wave.window_mean(time, time, 2.5, 7.5) == pytest.approx(5.0)
    with pytest.raises(wave.WaveformError):
        wave.window_mean(time, time, -1.0, 5.0)


def test_system_known_answers(tmp_path, capsys):
    first, second, trials, expected = SEARCHES[0]
    write(tmp_path, "system", search_record(first + second, trials, expected[2], ratio=0.2, clocks=520))
    post.system(tmp_path)
    output = capsys.readouterr().out
    found = figures(output)
    assert found["frontend_ratio"] == pytest.approx(0.2, abs=1e-6)
    assert found["conversion_error_pct"] < 1.0
    assert found["density"] == pytest.approx(0.2, abs=0.01)
    assert found["supply_ua"] == pytest.approx(150.0, rel=1e-6)
    assert found["trim_code"] == 20
    assert found["search_code_first"] == 22
    assert found["search_code_second"] == 18
    assert found["cal_cycles"] == pytest.approx(64.5, abs=0.1)
    # the RS latch moves 20 ns after each rising edge: 62.5 - 20 ns before the next
    assert found["decision_margin_ns"] == pytest.approx(62.5 - 20.0, abs=PERIOD / POINTS * 1e9 + 0.1)
    assert "setup_margin_ns" not in found
    assert "setup_margin_ns not measured" in output
    # from the stops in RUN_LOG: (20600 + 4500 - 17000 - 4100) points over 40 converting clocks
    assert found["timepoints_per_clock"] == pytest.approx(100.0)


def with_masters(rows, delay, lag):
    """Master nodes that follow q and qb a fixed time later, in clocks past the lag."""
    time = rows[:, 0]
    column = {name: COLUMNS.index(name) + 1 for name in COLUMNS}
    late = np.clip(time - delay, 0.0, None)
    master = np.interp(late, time, rows[:, column["q"]])
    master_bar = np.interp(late, time, rows[:, column["qb"]])
    master[time < lag] = VDD
    master_bar[time < lag] = 0.0
    return np.column_stack([rows, master, master_bar])


def test_system_setup_margin_from_the_masters(tmp_path, capsys):
    first, second, trials, expected = SEARCHES[0]
    rows = with_masters(search_record(first + second, trials, expected[2], ratio=0.2, clocks=520),
                        delay=3e-9, lag=0.0)
    write(tmp_path, "system", rows, columns=COLUMNS + ["master", "masterb"])
    post.system(tmp_path)
    found = figures(capsys.readouterr().out)
    # latch 20 ns after the edge, master 3 ns after the latch: 62.5 - 23 ns
    assert found["setup_margin_ns"] == pytest.approx(62.5 - 23.0, abs=PERIOD / POINTS * 1e9 + 0.1)
    assert found["decision_margin_ns"] == pytest.approx(62.5 - 20.0, abs=PERIOD / POINTS * 1e9 + 0.1)


def test_system_masters_that_never_move_fail(tmp_path):
    first, second, trials, expected = SEARCHES[0]
    rows = with_masters(search_record(first + second, trials, expected[2], ratio=0.2, clocks=520),
                        delay=3e-9, lag=1.0)
    write(tmp_path, "system", rows, columns=COLUMNS + ["master", "masterb"])
    with pytest.raises(post.MeasurementError, match="never move"):
        post.system(tmp_path)


def test_system_sign_of_the_ratio_matters(tmp_path, capsys):
    first, second, trials, expected = SEARCHES[0]
    rows = search_record(first + second, trials, expected[2], ratio=0.2, clocks=520)
    ptat, ctat = COLUMNS.index("ir1") + 1, COLUMNS.index("ir2") + 1
    rows[:, [ptat, ctat]] = rows[:, [ctat, ptat]]
    write(tmp_path, "system", rows)
    post.system(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["frontend_ratio"] == pytest.approx(-0.2, abs=1e-6)
    assert found["conversion_error_pct"] > 30


def test_edge_margin_takes_the_latest_move():
    time = np.linspace(0, 2 * PERIOD, 2001)
    edges = np.array([0.0, PERIOD, 2 * PERIOD])
    latch = np.where((time > 10e-9) & (time < PERIOD + 30e-9), VDD, 0.0)
    late = np.where((time > 5e-9) & (time < PERIOD + 50e-9), VDD, 0.0)
    supply = np.full_like(time, VDD)
    assert post.edge_margin(time, [latch, late], supply, edges) == pytest.approx(12.5e-9, abs=1e-10)
    assert post.edge_margin(time, [late, latch], supply, edges) == pytest.approx(12.5e-9, abs=1e-10)


def test_edge_margin_takes_the_worst_clock():
    time = np.linspace(0, 2 * PERIOD, 2001)
    edges = np.array([0.0, PERIOD, 2 * PERIOD])
    supply = np.full_like(time, VDD)
    # moves 20 ns into the first clock and 40 ns into the second, then the other way round
    early_late = np.where((time > 20e-9) & (time < PERIOD + 40e-9), VDD, 0.0)
    late_early = np.where((time > 40e-9) & (time < PERIOD + 20e-9), VDD, 0.0)
    assert post.edge_margin(time, [early_late], supply, edges) == pytest.approx(22.5e-9, abs=1e-10)
    assert post.edge_margin(time, [late_early], supply, edges) == pytest.approx(22.5e-9, abs=1e-10)


# searches that end on 16 (1 0 0 0 0, then 0 1 1 1 1), on 14, the nominal code (0 1 1 1 0, then
# 1 0 0 0 1) and on 24 (1 1 0 0 0, then 0 0 1 1 1)
SEARCH_16 = ((1, 0, 0, 0, 0, 0, 1, 1, 1, 1), (16, 24, 20, 18, 17, 16, 24, 20, 18, 17), 16)
SEARCH_14 = ((0, 1, 1, 1, 0, 1, 0, 0, 0, 1), (16, 8, 12, 14, 15, 16, 8, 12, 14, 15), 14)
SEARCH_24 = ((1, 1, 0, 0, 0, 0, 0, 1, 1, 1), (16, 24, 28, 26, 25, 16, 24, 28, 26, 25), 24)


@pytest.mark.parametrize("gain", [0.5, 0.45, 0.56])
def test_calibration_gain_known_answer(tmp_path, capsys, gain):
    write(tmp_path, "calibration", search_record(*SEARCH_14, gain=gain))
    post.calibration(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["integrator_gain"] == pytest.approx(gain, rel=0.01)
    assert found["gain_error_pct"] == pytest.approx(abs(gain / 0.5 - 1) * 100, abs=1.0)
    assert found["gain_error_before_pct"] == pytest.approx(found["gain_error_pct"], abs=1e-6)
    assert found["v1_per_unit_v"] == pytest.approx(10e-6 * PERIOD / 3.125e-12, rel=0.02)


# (0.8021 + 24 * 0.013854) / (0.8021 + 14 * 0.013854) = 1.1391
# (0.8021 + 16 * 0.013854) / (0.8021 + 14 * 0.013854) = 1.0278
@pytest.mark.parametrize("search, before_pct", [(SEARCH_24, 13.91), (SEARCH_16, 2.78)])
def test_gain_before_calibration_follows_the_code(tmp_path, capsys, search, before_pct):
    write(tmp_path, "calibration", search_record(*search))
    post.calibration(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_code"] == search[2]
    assert found["gain_error_before_pct"] == pytest.approx(before_pct, abs=0.05)


def test_run_without_calibration_done_fails(tmp_path):
    rows = loop_record(ratio=0.1, gain=0.5, clocks=120, release_clock=10, done_clock=500, code=16,
                       latch_delay=20e-9)
    write(tmp_path, "calibration", rows)
    with pytest.raises(post.MeasurementError):
        post.calibration(tmp_path)


@pytest.mark.parametrize("name", ["system", "calibration"])
def test_garbled_whole_circuit_record_fails(tmp_path, name):
    text = (CASES / "garbled_whole_circuit.txt").read_text()
    (tmp_path / f"{name}.txt").write_text(text)
    (tmp_path / "run.log").write_text("Transient analysis time = 10.0\nTransient timepoints = 100\n")
    with pytest.raises(wave.WaveformError):
        getattr(post, name)(tmp_path)


def test_system_record_with_a_missing_column_fails(tmp_path):
    rows = loop_record(ratio=0.1, gain=0.5, clocks=120, release_clock=10, done_clock=76, code=16,
                       latch_delay=20e-9)
    with open(tmp_path / "system.txt", "w") as handle:
        handle.write(" time " + " ".join(COLUMNS[:-1]) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row[:-1]) + "\n")
    with pytest.raises((wave.WaveformError, post.MeasurementError)):
        post.system(tmp_path)


def test_phase_cost_from_the_stops(tmp_path, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    post.print_phase_cost(tmp_path, "converting")
    found = figures(capsys.readouterr().out)
    # 192 clocks of start-up, 64 calibrating, 40 converting; timepoints are accepted plus rejected
    assert found["startup_timepoints_per_clock"] == pytest.approx(18.75)
    assert found["startup_cpu_s_per_clock"] == pytest.approx(0.3125)
    assert found["calibrating_timepoints_per_clock"] == pytest.approx(250.0)
    assert found["calibrating_rejected_per_clock"] == pytest.approx(50.0)
    assert found["calibrating_cpu_s_per_clock"] == pytest.approx(4.0)
    assert found["converting_timepoints_per_clock"] == pytest.approx(100.0)
    assert found["converting_rejected_per_clock"] == pytest.approx(10.0)
    assert found["timepoints_per_clock"] == pytest.approx(100.0)
    assert found["cpu_s_per_clock"] == pytest.approx(2.5)


def test_phase_cost_needs_every_stop(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG.split("phase_mark converting")[0])
    with pytest.raises(post.MeasurementError):
        post.print_phase_cost(tmp_path, "calibrating")


# SEARCH CODES
# Two searches worked by hand from the logic's rules: a trial keeps its bit when the
# decision is 1 in the first search, or 0 in the swapped one.
#   first  1 0 1 1 0: 16, 24, 20, 22, 23, ends 22    second 0 1 1 0 1: 16, 24, 20, 18, 19, ends 18
#   mean (22 + 18 + 1) >> 1 = 20
#   first  0 0 0 0 1: 16, 8, 4, 2, 1, ends 1         second 1 1 1 0 0: 16, 8, 4, 2, 3, ends 3
#   mean (1 + 3 + 1) >> 1 = 2
SEARCHES = [
    ((1, 0, 1, 1, 0), (0, 1, 1, 0, 1), (16, 24, 20, 22, 23, 16, 24, 20, 18, 19), (22, 18, 20)),
    ((0, 0, 0, 0, 1), (1, 1, 1, 0, 0), (16, 8, 4, 2, 1, 16, 8, 4, 2, 3), (1, 3, 2)),
]
RELEASE_CLOCK = 10


def search_record(decisions, trials, mean, gain=0.5, clocks=120, shift_clocks=0, ratio=0.1):
    """loop_record with a calibration in front of the gain check.

    rst_n rises in the low phase before edge RELEASE_CLOCK, so the logic reads trial j
    on edge RELEASE_CLOCK + 10 + 6 j. The decision stands on the retimed bit for exactly
    the clock before its read, and its complement at every other time.
    """
    rows = loop_record(ratio=ratio, gain=gain, clocks=clocks, release_clock=RELEASE_CLOCK,
                       done_clock=RELEASE_CLOCK + 63, code=mean, latch_delay=20e-9)
    time = rows[:, 0]
    column = {name: COLUMNS.index(name) + 1 for name in COLUMNS}
    reads = (RELEASE_CLOCK + 10 + 6 * np.arange(10)) * PERIOD
    rows[:, column["rstpin"]] = np.where(time >= (RELEASE_CLOCK - 0.5) * PERIOD, VDD_DIG, 0.0)

    code = np.full(time.size, trials[0])
    for trial in range(1, 10):
        code[time > reads[trial - 1] + 0.3e-9] = trials[trial]
    code[time > reads[-1] + 0.3e-9] = mean
    for bit in range(5):
        rows[:, column[f"trim{bit}"]] = np.where((code >> bit) & 1, VDD_DIG, 0.0)

    # each decision until 5 ns after its read edge, when the comparator's flip-flop moves
    moves = reads + shift_clocks * PERIOD + 5e-9
    before = time < moves[-1]
    upcoming = np.searchsorted(moves, time[before], side="right")
    wanted = np.array(decisions, dtype=bool)[upcoming]
    standing = time[before] >= moves[upcoming] - PERIOD
    bit = np.where(standing, wanted, ~wanted)
    rows[before, column["d"]] = np.where(bit, VDD, 0.0)
    return rows


def as_waves(rows):
    return {name: rows[:, index] for index, name in enumerate(["time", *COLUMNS])}


@pytest.mark.parametrize("first, second, trials, expected", SEARCHES)
def test_search_codes_hand_calculated(first, second, trials, expected):
    rows = search_record(first + second, trials, expected[2])
    release = (RELEASE_CLOCK - 0.5) * PERIOD
    assert post.search_codes(as_waves(rows), release) == expected


@pytest.mark.parametrize("first, second, trials, expected", SEARCHES)
def test_calibration_prints_both_search_codes(tmp_path, capsys, first, second, trials, expected):
    write(tmp_path, "calibration", search_record(first + second, trials, expected[2]))
    post.calibration(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["search_code_first"] == expected[0]
    assert found["search_code_second"] == expected[1]
    assert found["trim_code"] == expected[2]
    assert found["cal_cycles"] == pytest.approx(64.5, abs=0.1)


@pytest.mark.parametrize("shift_clocks", [-1, 1])
def test_decision_read_a_clock_off_fails(shift_clocks):
    first, second, trials, expected = SEARCHES[0]
    rows = search_record(first + second, trials, expected[2], shift_clocks=shift_clocks)
    with pytest.raises(post.MeasurementError):
        post.search_codes(as_waves(rows), (RELEASE_CLOCK - 0.5) * PERIOD)


def test_trim_pin_against_its_decision_fails():
    first, second, trials, expected = SEARCHES[0]
    # trial 4 shows 18 instead of 22: bit 2 dropped although its decision kept it
    garbled = list(trials)
    garbled[3] = 18
    rows = search_record(first + second, garbled, expected[2])
    with pytest.raises(post.MeasurementError, match="trial 4"):
        post.search_codes(as_waves(rows), (RELEASE_CLOCK - 0.5) * PERIOD)


def test_trim_other_than_the_mean_fails():
    first, second, trials, expected = SEARCHES[1]
    rows = search_record(first + second, trials, 3)
    with pytest.raises(post.MeasurementError, match="mean"):
        post.search_codes(as_waves(rows), (RELEASE_CLOCK - 0.5) * PERIOD)


def test_record_ending_inside_the_search_fails():
    first, second, trials, expected = SEARCHES[0]
    rows = search_record(first + second, trials, expected[2])
    rows = rows[rows[:, 0] < (RELEASE_CLOCK + 50) * PERIOD]
    with pytest.raises(post.MeasurementError, match="clock edges"):
        post.search_codes(as_waves(rows), (RELEASE_CLOCK - 0.5) * PERIOD)


def test_calibration_front_end_settled(tmp_path, capsys):
    write(tmp_path, "calibration", search_record(*SEARCH_14))
    post.calibration(tmp_path)
    assert figures(capsys.readouterr().out)["frontend_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_calibration_front_end_still_moving_fails(tmp_path):
    # 2 % more reference current up to the release than at the end of the run
    rows = search_record(*SEARCH_14)
    column = {name: COLUMNS.index(name) + 1 for name in COLUMNS}
    early = rows[:, 0] < RELEASE_CLOCK * PERIOD
    rows[early, column["ir1"]] *= 1.02
    rows[early, column["ir2"]] *= 1.02
    write(tmp_path, "calibration", rows)
    with pytest.raises(post.MeasurementError, match="front end's reference current moves by 2 %"):
        post.calibration(tmp_path)
