"""Tests of the logic benches' wrapper (benches/logic_run.py) and of the counts that the benches print."""

import os
import subprocess

import pytest

from benches import logic_run
from benches.logic_run import LogicError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM = os.path.join(ROOT, "tests", "cases", "trim_rtl")
RESET = os.path.join(ROOT, "tests", "cases", "reset")
PARAMS = os.path.join(ROOT, "tb", "model_tt.params")


def text(folder, name):
    with open(os.path.join(folder, name)) as stream:
        return stream.read()


def compile_bench(folder, sources):
    program = str(folder / "bench.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", program] + [os.path.join(ROOT, s) for s in sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return program


@pytest.fixture(scope="module")
def trim_program(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("trim_rtl"),
                         ["tb/trim_rtl_tb.sv", "rtl/trim_ctrl.sv", "model/korund_ladder_model.sv"])


# ---- parsing ------------------------------------------------------------------------------------------------

def test_parse_known_output():
    figures, lines = logic_run.parse(text(TRIM, "two_misses.log"), logic_run.TRIM_COUNTS, logic_run.TRIM_RANGE,
                                     "miss", "failures")
    assert figures["cases"] == 12 and figures["failures"] == 2
    assert figures["code_low"] == 3 and figures["code_high"] == 63
    assert figures["trimmed_min_mv"] == pytest.approx(-0.625) and figures["trimmed_max_mv"] == pytest.approx(1.875)
    assert len(lines) == 2 and lines[1].endswith("no trim latched code 10")


@pytest.mark.parametrize("name", ["garbled.log", "miss_count.log", "truncated.log", "fatal.log",
                                  "partial_range.log"])
def test_parse_refuses_bad_output(name):
    with pytest.raises(LogicError):
        logic_run.parse(text(TRIM, name), logic_run.TRIM_COUNTS, logic_run.TRIM_RANGE, "miss", "failures")


def test_parse_refuses_empty_output_and_a_repeated_or_unknown_figure():
    good = text(TRIM, "two_misses.log")
    for bad in ["", good.replace("cases = 12", "cases = 12\ncases = 12"), good.replace("cases = 12", "casse = 12"),
                good.replace("cases = 12", "cases = 12.5"), good + "VVP ERROR: %cmp/u operand width mismatch\n"]:
        with pytest.raises(LogicError):
            logic_run.parse(bad, logic_run.TRIM_COUNTS, logic_run.TRIM_RANGE, "miss", "failures")


@pytest.mark.parametrize("name", ["garbled.log", "no_count.log"])
def test_parse_refuses_bad_reset_output(name):
    with pytest.raises(LogicError):
        logic_run.parse(text(RESET, name), logic_run.RESET_COUNTS, (), "unknown", "unknown_outputs")


def test_case_seed():
    assert logic_run.case_seed(os.path.join(TRIM, "range.cases")) == 1
    assert logic_run.case_seed(os.path.join(TRIM, "noise_seed3.cases")) == 3
    with pytest.raises(LogicError):
        logic_run.case_seed(os.path.join(TRIM, "two_seeds.cases"))
    with pytest.raises(LogicError):
        logic_run.case_seed(PARAMS)
    with pytest.raises(LogicError):
        logic_run.case_seed(os.path.join(TRIM, "no_such.cases"))


def test_sums_and_extremes_over_case_files_in_both_orders(monkeypatch):
    outputs = {
        "a": "cases = 5\nfailures = 0\ncode_low = 3\ncode_high = 40\ntrimmed_min_mv = -0.2000\n"
             "trimmed_max_mv = 1.1000\nx.sv:1: $finish called at 1 (1ps)\n",
        "b": "miss: b, line 3: no trim latched code 63\ncases = 7\nfailures = 1\ncode_low = 0\ncode_high = 12\n"
             "trimmed_min_mv = -0.4000\ntrimmed_max_mv = 0.9000\nx.sv:1: $finish called at 1 (1ps)\n",
    }
    monkeypatch.setattr(logic_run, "case_seed", lambda path: 1)
    monkeypatch.setattr(logic_run, "run", lambda program, plusargs: outputs[plusargs[-1].split("=", 1)[1]])
    for order in (["a", "b"], ["b", "a"]):
        total, misses = logic_run.trim_rtl(order, "bench.vvp", PARAMS)
        assert total == {"cases": 12, "failures": 1, "code_low": 0, "code_high": 40, "trimmed_min_mv": -0.4,
                         "trimmed_max_mv": 1.1}
        assert misses == ["miss: b, line 3: no trim latched code 63"]
    with pytest.raises(LogicError):
        logic_run.trim_rtl([], "bench.vvp", PARAMS)


def test_stale_or_missing_program(tmp_path):
    source, program = tmp_path / "a.sv", tmp_path / "a.vvp"
    source.write_text("module a; endmodule\n")
    with pytest.raises(LogicError):
        logic_run.check_program(str(program), [str(source)])
    program.write_text("")
    os.utime(source, (1000, 1000))
    os.utime(program, (2000, 2000))
    logic_run.check_program(str(program), [str(source)])
    os.utime(source, (3000, 3000))
    with pytest.raises(LogicError):
        logic_run.check_program(str(program), [str(source)])
    with pytest.raises(LogicError):
        logic_run.check_program(str(program), [str(tmp_path / "b.sv")])


def test_failed_vvp(tmp_path):
    with pytest.raises(LogicError):
        logic_run.run(str(tmp_path / "none.vvp"), [])


# ---- the benches on known cases ------------------------------------------------------------------------------

def test_trim_bench_known_answer(trim_program):
    total, misses = logic_run.trim_rtl([os.path.join(TRIM, "known.cases")], trim_program, PARAMS)
    assert total["cases"] == 18 and total["failures"] == 7
    assert total["code_low"] == 0 and total["code_high"] == 63
    assert total["trimmed_min_mv"] == pytest.approx(-3.125, abs=0.05)
    assert total["trimmed_max_mv"] == pytest.approx(4.375, abs=0.05)
    assert sum("trimmed offset" in line for line in misses) == 5
    assert sum("trimmed offset -" in line for line in misses) == 2
    assert sum("fused code 5 " in line for line in misses) == 1
    assert sum("no trim latched code 10" in line for line in misses) == 1


@pytest.mark.parametrize("name", ["garbled.cases", "late_seed.cases"])
def test_trim_bench_refuses_a_bad_case_file(trim_program, name):
    with pytest.raises(LogicError):
        logic_run.trim_rtl([os.path.join(TRIM, name)], trim_program, PARAMS)


def test_trim_bench_refuses_a_missing_parameter_file(trim_program, tmp_path):
    with pytest.raises(LogicError):
        logic_run.trim_rtl([os.path.join(TRIM, "known.cases")], trim_program, str(tmp_path / "none.params"))


def test_reset_bench_counts_a_known_stand_in(tmp_path):
    program = compile_bench(tmp_path, ["tb/reset_tb.sv", "tests/cases/reset/trim_ctrl_stub.sv",
                                       "tests/cases/reset/model_stub.sv"])
    figures, lines = logic_run.reset(program, PARAMS)
    assert figures == {"checks": 3, "unknown_outputs": 25}
    assert sum(line.startswith("unknown: trim_code[") for line in lines) == 18
    assert sum(line.startswith("unknown: swap ") for line in lines) == 1
    assert lines[0] == "unknown: swap with reset asserted, clock stopped"
