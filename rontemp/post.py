import os
import re
import sys

import numpy as np

from rontemp import density as dens
from rontemp import trim
from rontemp import waveform as wave

CLOCK_PERIOD = 62.5e-9
WINDOW_CLOCKS = 400


class MeasurementError(RuntimeError):
    pass


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def bitstream(time, clock, decision, supply, first_edge_after, count):
    """Decisions held in each clock period, read at mid-period, from the first edge after a time."""
    threshold = 0.5 * float(np.median(supply))
    edges = wave.rising_edges(time, clock, threshold)
    edges = edges[edges > first_edge_after]
    if edges.size < count + 1:
        raise MeasurementError(f"only {max(edges.size - 1, 0)} whole clocks after {first_edge_after:.3g} s, "
                               f"{count} needed")
    edges = edges[: count + 1]
    mid = 0.5 * (edges[:-1] + edges[1:])
    level = wave.sample(time, decision, mid)
    swing = wave.sample(time, supply, mid)
    bits = (level > 0.5 * swing).astype(int)
    return edges, bits


def run_statistics(log_path):
    """Transient CPU seconds and timepoints (accepted and rejected) printed by ngspice's rusage."""
    try:
        text = open(log_path).read()
    except OSError as error:
        raise MeasurementError(f"{log_path}: {error.strerror}") from error
    seconds = re.findall(r"Transient analysis time(?: \(seconds\))? = ([0-9.eE+-]+)", text)
    points = re.findall(r"Transient timepoints = ([0-9]+)", text)
    if not seconds or not points:
        raise MeasurementError(f"{log_path} lacks the transient time or timepoints of rusage")
    return float(seconds[-1]), int(points[-1])


def print_figure(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# MODULATOR
def modulator(directory):
    waves = wave.read_wrdata(os.path.join(directory, "modulator.txt"))
    time = wave.column(waves, "time")
    clock = wave.column(waves, "clk")
    supply = wave.column(waves, "supply")
    held = float(np.median(wave.column(waves, "ratio")))

    # the window is the last 400 whole clocks of the run
    threshold = 0.5 * float(np.median(supply))
    edges = wave.rising_edges(time, clock, threshold)
    if edges.size < WINDOW_CLOCKS + 2:
        raise MeasurementError(f"only {edges.size} clock edges in the run")
    start = edges[-(WINDOW_CLOCKS + 2)]
    edges, bits = bitstream(time, clock, wave.column(waves, "d"), supply, start - 1e-12, WINDOW_CLOCKS)

    measured = dens.density(bits)
    inside = (time >= edges[0]) & (time <= edges[-1])
    v1 = wave.column(waves, "v1")[inside]
    v2 = wave.column(waves, "v2")[inside]

    print_figure("density", measured)
    print_figure("density_error_pct", dens.error_pct_fs(measured, held))
    swings(time, waves, edges[0], edges[-1])
    print_figure("v1_peak_v", float(np.max(np.abs(v1))))
    print_figure("v2_peak_v", float(np.max(np.abs(v2))))
    print_cpu(directory, time)


def print_cpu(directory, time):
    seconds, points = run_statistics(os.path.join(directory, "run.log"))
    clocks = time[-1] / CLOCK_PERIOD
    print_figure("cpu_s_per_clock", seconds / clocks)
    print_figure("timepoints_per_clock", points / clocks)


def swings(time, waves, start, stop):
    for name in ("v1", "v2"):
        print_figure(f"{name}_rms_v", wave.window_rms(time, wave.column(waves, name), start, stop))


# RUN COST BY PHASE
PHASE_MARK = re.compile(r"phase_mark (\w+) (\S+)\s+Accepted timepoints = (\d+)\s+Rejected timepoints = (\d+)"
                        r"\s+Transient analysis time(?: \(seconds\))? = (\S+)")


def phase_marks(log_path):
    """{mark: (time, accepted, rejected, seconds)} from the rusage lines the whole-circuit decks print at their stops."""
    try:
        text = open(log_path).read()
    except OSError:
        raise MeasurementError(f"{log_path} cannot be read") from None
    marks = {"start": (0.0, 0, 0, 0.0)}
    for name, at, accepted, rejected, seconds in PHASE_MARK.findall(text):
        marks[name] = (float(at), int(accepted), int(rejected), float(seconds))
    return marks


def print_phase_cost(directory, main_phase):
    """Timepoints and CPU a clock in the start-up, while calibrating and while converting.

    The unprefixed timepoints_per_clock and cpu_s_per_clock are those of the bench's main phase.
    """
    marks = phase_marks(os.path.join(directory, "run.log"))
    phases = {"startup": ("start", "release"), "calibrating": ("release", "calibrated"),
              "converting": ("converting", "end")}
    for phase, (first, last) in phases.items():
        if first not in marks or last not in marks:
            raise MeasurementError(f"run.log lacks the phase mark {first if first not in marks else last}")
        start, stop = marks[first], marks[last]
        clocks = (stop[0] - start[0]) / CLOCK_PERIOD
        if clocks <= 0:
            raise MeasurementError(f"the {phase} phase is empty")
        accepted = (stop[1] - start[1]) / clocks
        rejected = (stop[2] - start[2]) / clocks
        seconds = (stop[3] - start[3]) / clocks
        print_figure(f"{phase}_timepoints_per_clock", accepted + rejected)
        print_figure(f"{phase}_rejected_per_clock", rejected)
        print_figure(f"{phase}_cpu_s_per_clock", seconds)
        if phase == main_phase:
            print_figure("timepoints_per_clock", accepted + rejected)
            print_figure("rejected_per_clock", rejected)
            print_figure("cpu_s_per_clock", seconds)


# WHOLE CIRCUIT
SETTLE_CLOCKS = 24


def crossing_times(time, voltage, threshold):
    above = voltage > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (threshold - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def first_rise(time, voltage, threshold, name):
    edges = wave.rising_edges(time, voltage, threshold)
    if edges.size == 0:
        raise MeasurementError(f"{name} never rises")
    return float(edges[0])


def trim_code(waves, at):
    """Trim code on the logic's outputs at a time."""
    half = 0.5 * float(wave.sample(wave.column(waves, "time"), wave.column(waves, "supplydig"), [at])[0])
    code = 0
    for bit in range(4, -1, -1):
        level = wave.sample(wave.column(waves, "time"), wave.column(waves, f"trim{bit}"), [at])[0]
        code = 2 * code + int(level > half)
    return code


def edge_margin(time, signals, supply, edges):
    """Least time from the last crossing of any of the signals in a clock to the clock's next edge."""
    threshold = 0.5 * float(np.median(supply))
    moves = np.sort(np.concatenate([crossing_times(time, signal, threshold) for signal in signals]))
    margins = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = moves[(moves > start) & (moves < stop)]
        if inside.size:
            margins.append(stop - inside[-1])
    if not margins:
        raise MeasurementError("the signals never move in the window")
    return min(margins)


def calibration_timing(waves):
    time = wave.column(waves, "time")
    half_dig = 0.5 * float(np.median(wave.column(waves, "supplydig")))
    release = first_rise(time, wave.column(waves, "rstpin"), half_dig, "rst_n")
    done = first_rise(time, wave.column(waves, "caldone"), half_dig, "cal_done")
    return release, done


def system(directory):
    waves = wave.read_wrdata(os.path.join(directory, "system.txt"))
    time = wave.column(waves, "time")
    supply = wave.column(waves, "supply")
    clock = wave.column(waves, "clk")
    release, done = calibration_timing(waves)
    first, second, _ = search_codes(waves, release)

    # conversion window after the integrators have left reset and settled
    threshold = 0.5 * float(np.median(supply))
    edges = wave.rising_edges(time, clock, threshold)
    after = edges[edges > done]
    if after.size < SETTLE_CLOCKS + 1:
        raise MeasurementError("the run ends before conversion settles")
    edges, bits = bitstream(time, clock, wave.column(waves, "d"), supply,
                            after[SETTLE_CLOCKS] - 1e-12, WINDOW_CLOCKS)
    start, stop = edges[0], edges[-1]

    # front end's own ratio from its core currents over the same clocks
    current_ptat = abs(wave.window_mean(time, wave.column(waves, "ir1"), start, stop))
    current_ctat = abs(wave.window_mean(time, wave.column(waves, "ir2"), start, stop))
    if current_ptat + current_ctat <= 0:
        raise MeasurementError("the front end carries no current")
    ratio = (current_ptat - current_ctat) / (current_ptat + current_ctat)
    measured = dens.density(bits)

    print_figure("density", measured)
    print_figure("frontend_ratio", ratio)
    print_figure("conversion_error_pct", dens.error_pct_fs(measured, ratio))
    print_figure("supply_ua", wave.window_mean(time, wave.column(waves, "isupply"), start, stop) * 1e6)
    print_figure("iptat_ua", current_ptat * 1e6)
    print_figure("ictat_ua", current_ctat * 1e6)
    print_figure("trim_code", trim_code(waves, stop))
    print_figure("cal_cycles", (done - release) / CLOCK_PERIOD)
    print_figure("search_code_first", first)
    print_figure("search_code_second", second)

    # the low phase less the decision, then less the retiming flip-flop's setup
    latch = [wave.column(waves, "q"), wave.column(waves, "qb")]
    print_figure("decision_margin_ns", edge_margin(time, latch, supply, edges) * 1e9)
    if "master" in waves or "masterb" in waves:
        masters = [wave.column(waves, "master"), wave.column(waves, "masterb")]
        print_figure("setup_margin_ns", edge_margin(time, masters, supply, edges) * 1e9)
    else:
        print("setup_margin_ns not measured: the record holds no master nodes of the retiming flip-flops")
    swings(time, waves, start, stop)
    print_phase_cost(directory, "converting")


# SEARCH CODES
# Clock counts of the calibration logic: its reset synchroniser takes two edges after
# rst_n, each trial lasts six clocks, and a trial's decision returns through the
# comparator's flip-flop and is read on the second clock of the next trial.
MID_CODE = 16
TRIAL_CLOCKS = 6
FIRST_READ_EDGE = 11
CODE_BITS = 5


def search_codes(waves, release):
    """Codes of the two searches and the applied mean, from the trim pins and the decisions.

    Each trial's code is read from the pins and its decision from the retimed bit, both a
    quarter clock before the edge at which the logic reads that decision. The pins must
    follow the search that those decisions drive, and end on the rounded mean.
    """
    time = wave.column(waves, "time")
    half_dig = 0.5 * float(np.median(wave.column(waves, "supplydig")))
    half = 0.5 * float(np.median(wave.column(waves, "supply")))
    edges = wave.rising_edges(time, wave.column(waves, "clkpin"), half_dig)
    edges = edges[edges > release]
    trials = 2 * CODE_BITS
    last_read = FIRST_READ_EDGE - 1 + TRIAL_CLOCKS * (trials - 1)
    if edges.size < last_read + 2:
        raise MeasurementError(f"only {edges.size} clock edges after reset release, the searches need "
                               f"{last_read + 2}")
    reads = edges[FIRST_READ_EDGE - 1: last_read + 1: TRIAL_CLOCKS]
    looks = reads - 0.25 * CLOCK_PERIOD
    decisions = wave.sample(time, wave.column(waves, "d"), looks) > half

    results = []
    for search in range(2):
        code = MID_CODE
        for position, bit in enumerate(range(CODE_BITS - 1, -1, -1)):
            trial = search * CODE_BITS + position
            shown = trim_code(waves, looks[trial])
            if shown != code:
                raise MeasurementError(f"trial {trial + 1} shows code {shown} on the trim pins, the search "
                                       f"expects {code}")
            # the swapped search reads the decision inverted
            if decisions[trial] == bool(search):
                code &= ~(1 << bit)
            if bit > 0:
                code |= 1 << (bit - 1)
        results.append(code)

    mean = (results[0] + results[1] + 1) >> 1
    applied = trim_code(waves, edges[last_read + 1] - 0.25 * CLOCK_PERIOD)
    if applied != mean:
        raise MeasurementError(f"the trim pins settle on {applied}, the mean of {results[0]} and "
                               f"{results[1]} is {mean}")
    return results[0], results[1], mean


# CALIBRATION AND GAIN CHECK
GAIN_TARGET = 0.5
GAIN_CLOCKS = 32


def integrator_gain(time, clock, v1, v2, decision, supply, released):
    """First integrator gain gm_a*T/C1 from the converting loop's own states.

    Over each clock, dV1 = alpha*(u - D) + c1 and dV2 = gamma*int(V1) - beta*D + c2, with
    alpha = I_ref*T/C1, beta = I_ref*T/C2 and gamma = gm_a/C2, so gm_a*T/C1 = gamma*T*alpha/beta.
    """
    edges, bits = bitstream(time, clock, decision, supply, released, GAIN_CLOCKS)
    levels = dens.bits_to_levels(bits)

    # each decision acts from the switch's move after its edge to the next move
    moves = crossing_times(time, decision, 0.5 * float(np.median(supply)))
    before = np.searchsorted(edges, moves, side="right") - 1
    delays = moves[before >= 0] - edges[before[before >= 0]]
    delays = delays[delays < 0.5 * CLOCK_PERIOD]
    if delays.size == 0:
        raise MeasurementError("the switch never moves after a clock edge")
    bounds = edges + float(np.median(delays))
    if bounds[-1] > time[-1]:
        raise MeasurementError("the run ends inside the gain check")

    v1_edge = wave.sample(time, v1, bounds)
    v2_edge = wave.sample(time, v2, bounds)
    area = np.array([wave.window_mean(time, v1, start, stop) * (stop - start)
                     for start, stop in zip(bounds[:-1], bounds[1:])])
    ones = np.ones_like(levels)
    if np.all(levels == levels[0]):
        raise MeasurementError("the decisions never change after release")

    first, *_ = np.linalg.lstsq(np.column_stack([levels, ones]), np.diff(v1_edge), rcond=None)
    alpha = -first[0]
    second, *_ = np.linalg.lstsq(np.column_stack([area, levels, ones]), np.diff(v2_edge), rcond=None)
    gamma, beta = second[0], -second[1]
    if alpha <= 0 or beta <= 0 or gamma <= 0:
        raise MeasurementError(f"integrator fit has a wrong sign (alpha {alpha:.3g}, beta {beta:.3g}, "
                               f"gamma {gamma:.3g})")
    return gamma * CLOCK_PERIOD * alpha / beta, alpha, beta


# Calibration must not start while the front end is still starting (the deck releases rst_n
# after the start-up time), so its reference current at the release must be its final one.
FRONTEND_DRIFT_PCT = 0.5
DRIFT_CLOCKS = 4


def frontend_drift_pct(waves, release):
    """Change of I_P + I_C from the clocks before the release to the last clocks of the run."""
    time = wave.column(waves, "time")
    reference = np.abs(wave.column(waves, "ir1")) + np.abs(wave.column(waves, "ir2"))
    before = wave.window_mean(time, reference, release - DRIFT_CLOCKS * CLOCK_PERIOD, release)
    end = wave.window_mean(time, reference, time[-1] - DRIFT_CLOCKS * CLOCK_PERIOD, time[-1])
    if end <= 0:
        raise MeasurementError("the front end carries no current")
    return abs(before / end - 1) * 100


def calibration(directory):
    waves = wave.read_wrdata(os.path.join(directory, "calibration.txt"))
    time = wave.column(waves, "time")
    supply = wave.column(waves, "supply")
    release, done = calibration_timing(waves)
    drift = frontend_drift_pct(waves, release)
    if drift > FRONTEND_DRIFT_PCT:
        raise MeasurementError(f"the front end's reference current moves by {drift:.3g} % between the "
                               f"release and the end of the run")
    first, second, mean = search_codes(waves, release)
    code = trim_code(waves, time[-1])
    if code != mean:
        raise MeasurementError(f"the trim moved from {mean} to {code} after calibration")
    gain, alpha, beta = integrator_gain(time, wave.column(waves, "clk"), wave.column(waves, "v1"),
                                        wave.column(waves, "v2"), wave.column(waves, "d"), supply,
                                        done + 2 * CLOCK_PERIOD)
    gain_before = gain * trim.capacitance(code) / trim.capacitance(trim.NOMINAL_CODE)
    print_figure("cal_cycles", (done - release) / CLOCK_PERIOD)
    print_figure("search_code_first", first)
    print_figure("search_code_second", second)
    print_figure("trim_code", code)
    print_figure("frontend_drift_pct", drift)
    print_figure("integrator_gain", gain)
    print_figure("gain_error_pct", abs(gain / GAIN_TARGET - 1) * 100)
    # Not simulated at the nominal code: the calibrated gain is scaled by the trim table.
    print("estimate: gain_error_before_pct scales the calibrated gain by the capacitance ratio of the "
          "nominal code to the found code, from the trim table")
    print_figure("gain_error_before_pct", abs(gain_before / GAIN_TARGET - 1) * 100)
    print_figure("v1_per_unit_v", alpha)
    print_figure("v2_per_unit_v", beta)
    print_phase_cost(directory, "calibrating")


BENCHES = {
    "modulator": modulator,
    "system": system,
    "calibration": calibration,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rontemp.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_dir())
    except (MeasurementError, wave.WaveformError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
