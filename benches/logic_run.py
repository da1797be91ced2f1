"""The logic benches (signoff command benches): the trim controller on the real-number model, and its reset.

    python3 benches/logic_run.py trim_rtl CASES...   tb/trim_rtl_tb.sv once for each case file
    python3 benches/logic_run.py reset               tb/reset_tb.sv

Both run programs that `make rtl` builds. Every line that the bench prints is read: a failed or stale program,
a $fatal or $error, a figure line that does not parse, a missing figure or a count that disagrees with the lines
it counts stops the run with no figure printed.
"""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = "model/korund_ladder_model.sv"
BENCHES = {
    "trim_rtl": ("build/rtl/trim_rtl_tb.vvp", ["tb/trim_rtl_tb.sv", "rtl/trim_ctrl.sv", MODEL]),
    "reset": ("build/rtl/reset_tb.vvp", ["tb/reset_tb.sv", "rtl/trim_ctrl.sv", MODEL]),
}

# typical model parameters at tt for both benches; the reset bench's seed is fixed
PARAMS = "tb/model_tt.params"
RESET_SEED = 1

# figures each bench prints: the integer counts, and the figures that only a run with trims prints
TRIM_COUNTS = ("cases", "failures")
TRIM_RANGE = ("code_low", "code_high", "trimmed_min_mv", "trimmed_max_mv")
RESET_COUNTS = ("checks", "unknown_outputs")

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at ")
SEED = re.compile(r"^seed\s+(\d+)\s*$")


class LogicError(Exception):
    """The bench's output can't give its figures."""


def check_program(program, sources):
    """The program exists and is newer than every source it is built from."""
    if not os.path.isfile(program):
        raise LogicError(f"{program} is missing: run make rtl")
    built = os.path.getmtime(program)
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"{source} is missing")
        if os.path.getmtime(source) > built:
            raise LogicError(f"{program} is older than {source}: run make rtl")


def run(program, plusargs):
    """vvp's output; a non-zero exit fails."""
    done = subprocess.run(["vvp", "-n", program] + plusargs, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise LogicError(f"vvp {os.path.basename(program)} exited with {done.returncode}: " + " | ".join(tail))
    return done.stdout


def parse(text, counts, optional=(), listed="miss", count_of_listed=None):
    """Figures and listed lines of one bench run.

    counts are integer figures that must be printed once each; optional figures may be left out, but then all
    together. Lines starting with 'listed:' are kept, and their number must equal the figure count_of_listed.
    """
    figures, lines, finished = {}, [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if line.startswith(("FATAL", "ERROR")) or "VVP ERROR" in line or "VVP error" in line:
            raise LogicError(f"line {number}: {line}")
        if line.startswith(listed + ":"):
            lines.append(line)
            continue
        if FINISH.match(line):
            finished = True
            continue
        found = FIGURE.match(line)
        if found:
            name, value = found.groups()
            if name not in counts and name not in optional:
                raise LogicError(f"line {number}: unknown figure {name}")
            if name in figures:
                raise LogicError(f"line {number}: {name} printed twice")
            if name in counts:
                if "." in value:
                    raise LogicError(f"line {number}: {name} is not a count: {line}")
                figures[name] = int(value)
            else:
                figures[name] = float(value)
            continue
        if "=" in line:
            raise LogicError(f"line {number}: garbled figure line: {line}")
    if not finished:
        raise LogicError("the bench did not reach its $finish")
    missing = [name for name in counts if name not in figures]
    if missing:
        raise LogicError(f"no {', '.join(missing)} printed")
    given = [name for name in optional if name in figures]
    if given and len(given) != len(optional):
        raise LogicError(f"only {', '.join(given)} of {', '.join(optional)} printed")
    if count_of_listed is not None and figures[count_of_listed] != len(lines):
        raise LogicError(f"{count_of_listed} = {figures[count_of_listed]} with {len(lines)} '{listed}' lines")
    return figures, lines


def case_seed(path):
    """The seed that a case file names on its one 'seed N' line."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LogicError(f"can't read {path}: {error}") from None
    seeds = []
    for line in text.splitlines():
        words = line.split("#", 1)[0].strip()
        if words.startswith("seed"):
            found = SEED.match(words)
            if not found:
                raise LogicError(f"{path}: unparsed seed line: {line}")
            seeds.append(int(found.group(1)))
    if len(seeds) != 1:
        raise LogicError(f"{path}: {len(seeds)} seed lines, one needed")
    return seeds[0]


def trim_rtl(case_files, program, params):
    """Every case file's run, summed: cases, failures, the codes and trimmed offsets reached, the miss lines."""
    if not case_files:
        raise LogicError("no case file given")
    total = {"cases": 0, "failures": 0}
    ranges, misses = [], []
    for path in case_files:
        seed = case_seed(path)
        text = run(program, [f"+model_params={params}", f"+model_seed={seed}", f"+cases={path}"])
        figures, lines = parse(text, TRIM_COUNTS, TRIM_RANGE, "miss", "failures")
        for name in TRIM_COUNTS:
            total[name] += figures[name]
        if "code_low" in figures:
            ranges.append(figures)
        misses += lines
    if ranges:
        total["code_low"] = int(min(item["code_low"] for item in ranges))
        total["code_high"] = int(max(item["code_high"] for item in ranges))
        total["trimmed_min_mv"] = min(item["trimmed_min_mv"] for item in ranges)
        total["trimmed_max_mv"] = max(item["trimmed_max_mv"] for item in ranges)
    return total, misses


def reset(program, params):
    """The reset bench's count of unknown output bits, and its lines naming them."""
    text = run(program, [f"+model_params={params}", f"+model_seed={RESET_SEED}"])
    figures, lines = parse(text, RESET_COUNTS, (), "unknown", "unknown_outputs")
    return figures, lines


def main(argv):
    if len(argv) < 1 or argv[0] not in BENCHES:
        print(f"usage: logic_run.py {{{','.join(BENCHES)}}} [CASES...]", file=sys.stderr)
        return 2
    bench = argv[0]
    os.chdir(ROOT)
    program, sources = BENCHES[bench]
    try:
        check_program(program, sources)
        if bench == "trim_rtl":
            figures, lines = trim_rtl(argv[1:], program, PARAMS)
        else:
            if argv[1:]:
                raise LogicError("the reset bench takes no case file")
            figures, lines = reset(program, PARAMS)
    except LogicError as error:
        print(f"logic_run {bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
