import argparse
import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CLOCK_HZ = 16e6
PERIOD_NS = 1e9 / CLOCK_HZ
BAND_HZ = 100e3
SWITCH_NS = 1.5
DECIDE_NS = 10.0
CLOCKS = 2 ** 16
SIGNAL_BIN = 83                      # 20.26 kHz, whole cycles in the record

SOURCES = ["benches/loop_sine.sv", "model/rontemp_loop.sv"]

# weights the unit cells can build, VCVCC_p at one unit
UNITS_2 = [2, 3, 4]
DAC_COPIES = [0.25, 0.3, 0.35]
DUTIES = [0.4, 0.5, 0.6]
AMPLITUDES = [0.5, 0.7]
BUILT = (4, 0.3)
# duties that put the sample at tau = 0.36 and 0.64, the ends of the range in the plan
TAU_END_DUTIES = [0.36 + SWITCH_NS / PERIOD_NS, 0.64 + SWITCH_NS / PERIOD_NS]


class WeightsError(RuntimeError):
    pass


def tau(duty, switch_ns=SWITCH_NS, period_ns=PERIOD_NS):
    """Sampling instant after the switch moved, in clocks."""
    return duty - switch_ns / period_ns


def weights(units_2, dac_copy, units_p=1):
    """Comparator weights of x1 and d relative to x2, with 4*gm*T/C = 0.5 after trim."""
    return units_p / units_2, 8.0 * dac_copy / units_2


def sqnr_db(levels, signal_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Signal over in-band noise and distortion, 0 to band_hz, Hann window, coherent sine."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 1024 or not np.all(np.isfinite(levels)):
        raise WeightsError("a record of at least 1024 finite samples is needed")
    count = levels.size
    signal_bin = signal_hz * count / clock_hz
    if abs(signal_bin - round(signal_bin)) > 1e-6 or round(signal_bin) < 4:
        raise WeightsError(f"the sine is not coherent with the record ({signal_bin:.4f} cycles)")
    signal_bin = int(round(signal_bin))
    band_bin = int(np.floor(band_hz * count / clock_hz))
    if signal_bin + 2 > band_bin:
        raise WeightsError("the sine lies outside the band")

    window = np.hanning(count)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    signal = power[signal_bin - 1:signal_bin + 2].sum()
    # DC and the sine's main lobe are left out; the noise density of the rest fills them
    used = [index for index in range(1, band_bin + 1)
            if index > 2 and abs(index - signal_bin) > 2]
    noise = power[used].mean() * band_bin
    if noise <= 0.0:
        raise WeightsError("no noise in the band")
    return 10.0 * np.log10(signal / noise)


def parse_bitstream(text):
    """Bits printed by the sine bench, as +1 and -1."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.startswith("bitstream ")]
    if len(headers) != 2 or lines[headers[1]] != "bitstream end":
        raise WeightsError("bitstream header or end missing")
    try:
        count = int(lines[headers[0]].split()[1])
    except ValueError:
        raise WeightsError(f"garbled header '{lines[headers[0]]}'") from None
    body = "".join(lines[headers[0] + 1:headers[1]])
    if len(body) != count or set(body) - {"0", "1"}:
        raise WeightsError(f"expected {count} bits of 0 and 1, read {len(body)} characters")
    return 2.0 * (np.frombuffer(body.encode(), dtype=np.uint8) - ord("0")) - 1.0


def run_model(work, name, root=".", **parameters):
    """Compile the sine bench with the given top-level parameters and return its bitstream."""
    directory = os.path.join(work, name)
    os.makedirs(directory, exist_ok=True)
    image = os.path.join(directory, "loop_sine.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", "loop_sine"]
    command += [f"-Ploop_sine.{key}={value}" for key, value in parameters.items()]
    command += [os.path.abspath(os.path.join(root, source)) for source in SOURCES]
    for step in (command, ["vvp", "-n", image]):
        result = subprocess.run(step, cwd=directory, capture_output=True, text=True)
        if result.returncode != 0 or "ERROR" in result.stdout:
            raise WeightsError(f"{' '.join(step)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    with open(os.path.join(directory, "bitstream.txt"), "w") as handle:
        handle.write(result.stdout)
    return parse_bitstream(result.stdout)


def worst(values):
    """Lowest SQNR and where it is, from a mapping of a key to dB."""
    if not values:
        raise WeightsError("nothing to compare")
    key = min(values, key=values.get)
    return key, values[key]


def study(work, root=".", workers=2, clocks=CLOCKS, sets=None, bins=(SIGNAL_BIN,), amplitudes=AMPLITUDES,
          tau_ends=True):
    """SQNR in dB keyed by (VCVCC_2 units, DAC copy, duty, amplitude, sine bin)."""
    sets = sets or list(itertools.product(UNITS_2, DAC_COPIES))
    jobs = list(itertools.product(sets, DUTIES, amplitudes, bins))
    if tau_ends:
        jobs += list(itertools.product([BUILT], TAU_END_DUTIES, amplitudes, bins))

    def one(job):
        (units_2, dac_copy), duty, amplitude, signal_bin = job
        signal_hz = signal_bin * CLOCK_HZ / clocks
        name = f"u{units_2}_c{dac_copy:.2f}_d{duty:.4f}_a{amplitude:.1f}_b{signal_bin}"
        levels = run_model(work, name, root, UNITS_2=float(units_2), DAC_COPY=dac_copy, DUTY=duty,
                           AMPLITUDE=amplitude, SINE_HZ=signal_hz, CLOCKS=clocks,
                           SWITCH_NS=SWITCH_NS, DECIDE_NS=DECIDE_NS)
        return (units_2, dac_copy, duty, amplitude, signal_bin), sqnr_db(levels, signal_hz)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def over_bins(results, key, bins):
    """Mean and range in dB of one point over the sine frequencies."""
    values = [results[key + (signal_bin,)] for signal_bin in bins]
    return float(np.mean(values)), min(values), max(values)


def table(results, sets, bins, amplitudes=AMPLITUDES):
    """Rows of the weight table: per weight set and amplitude, SQNR at each duty and the worst."""
    lines = []
    for units_2, dac_copy in sets:
        x1, dw = weights(units_2, dac_copy)
        for amplitude in amplitudes:
            row = {duty: over_bins(results, (units_2, dac_copy, duty, amplitude), bins) for duty in DUTIES}
            duty, low = worst({duty_: row[duty_][0] for duty_ in DUTIES})
            if len(bins) > 1:
                cells = " | ".join(f"{row[duty_][0]:.1f} ({row[duty_][1]:.1f} to {row[duty_][2]:.1f})"
                                   for duty_ in DUTIES)
            else:
                cells = " | ".join(f"{row[duty_][0]:.1f}" for duty_ in DUTIES)
            lines.append(f"| {units_2} | {dac_copy:.2f} | {x1:.3f} | {dw:.2f} | {amplitude:.1f} | {cells} | "
                         f"{low:.1f} at {duty * 100:.0f} % |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="SQNR of the loop model over comparator weights and duty")
    parser.add_argument("--work", default=os.path.join("build", "loop_weights"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--bins", type=int, nargs="+", default=[SIGNAL_BIN],
                        help="sine frequencies in bins of the record; the table gives their mean")
    parser.add_argument("--amplitudes", type=float, nargs="+", default=AMPLITUDES, help="sine amplitudes in I_ref")
    parser.add_argument("--sets", nargs="+", metavar="UNITS_2:COPY",
                        help="weight sets to run, for example 4:0.3; all nine by default")
    arguments = parser.parse_args(argv)
    try:
        sets = None
        if arguments.sets:
            sets = [(int(item.split(":")[0]), float(item.split(":")[1])) for item in arguments.sets]
        sets = sets or list(itertools.product(UNITS_2, DAC_COPIES))
        results = study(arguments.work, workers=arguments.workers, clocks=arguments.clocks, sets=sets,
                        bins=arguments.bins, amplitudes=arguments.amplitudes)
    except (WeightsError, ValueError, IndexError) as error:
        print(f"loop weight study failed: {error}", file=sys.stderr)
        return 1

    frequencies = ", ".join(f"{signal_bin * CLOCK_HZ / arguments.clocks:.1f}" for signal_bin in arguments.bins)
    print(f"{arguments.clocks} clocks, sine at {frequencies} Hz, switch {SWITCH_NS} ns, decision {DECIDE_NS} ns, "
          f"tau = duty - {SWITCH_NS / PERIOD_NS:.3f}")
    print("| VCVCC_2 units | DAC copy (I_ref) | x1 weight | d weight | amplitude (I_ref) | "
          + " | ".join(f"SQNR at {duty * 100:.0f} % (tau {tau(duty):.3f}), dB" for duty in DUTIES)
          + " | worst, dB |")
    for line in table(results, sets, arguments.bins, arguments.amplitudes):
        print(line)
    for duty, amplitude in itertools.product(TAU_END_DUTIES, arguments.amplitudes):
        mean, low, high = over_bins(results, BUILT + (duty, amplitude), arguments.bins)
        print(f"built weights, tau {tau(duty):.2f} (duty {duty * 100:.1f} %), amplitude {amplitude:.1f}: "
              f"{mean:.1f} dB ({low:.1f} to {high:.1f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
