import os
import re
import subprocess
import sys

RTL = ["rtl/rontemp_cal.sv"]
MODEL = ["model/rontemp_loop.sv"]

# bench name, top module, sources, figures, line that closes a finished run
# offset_clip_failures counts the cases whose offset makes a search clip at an end of the trim.
BENCHES = [
    ("cal_reset", "cal_reset", ["benches/cal_reset.sv"] + RTL, ["reset_unknowns"], "reset test finished"),
    ("cal_bench", "cal_bench", ["benches/cal_bench.sv"] + MODEL + RTL,
     ["bench_failures", "offset_clip_failures"], "logic bench finished"),
]


class LogicError(RuntimeError):
    pass


def figure(text, name, marker):
    """The one count printed as 'name = N' by a run that reached its closing line."""
    if marker not in text.splitlines():
        raise LogicError(f"run did not finish ('{marker}' missing)")
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def check_errors(text, name):
    """A run whose model reported an error (sample before the switch, late decision) cannot count."""
    errors = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise LogicError(f"{name} reported {len(errors)} errors, first: {errors[0]}")


def run(command, directory):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def main():
    root = os.getcwd()
    directory = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "logic"))
    os.makedirs(directory, exist_ok=True)
    try:
        for name, top, sources, figure_names, marker in BENCHES:
            image = os.path.join(directory, f"{name}.vvp")
            run(["iverilog", "-g2012", "-o", image, "-s", top] + [os.path.join(root, source) for source in sources],
                directory)
            text = run(["vvp", "-n", image], directory)
            with open(os.path.join(directory, f"{name}.log"), "w") as handle:
                handle.write(text)
            for line in text.splitlines():
                if line.startswith("FAIL") or line.startswith("unknown"):
                    print(line)
            check_errors(text, name)
            counts = [(figure_name, figure(text, figure_name, marker)) for figure_name in figure_names]
            for figure_name, count in counts:
                print(f"{figure_name} = {count}")
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
