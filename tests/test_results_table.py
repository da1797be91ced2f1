"""tools/results_table.py: a value outside its row's limits is marked, on either side, and a row without limits
marks nothing."""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def results_table():
    spec = importlib.util.spec_from_file_location("results_table", os.path.join(ROOT, "tools", "results_table.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_misses_on_either_side():
    misses = results_table().misses
    row = {"min": -6.32, "max": -5.72}
    assert misses(row, -6.40) and misses(row, -5.70)
    assert not misses(row, -6.32) and not misses(row, -6.0)
    assert misses({"min": 66}, 63.98) and not misses({"min": 66}, 66.1)
    assert misses({"max": 0}, 1) and not misses({"max": 0}, 0)
    assert not misses({}, 1e9)


def test_table_marks_stretch_rows_and_misses(tmp_path, monkeypatch, capsys):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,source\n"
                      "clk20_gain,tt,-6.399,dB,schematic\nclk20_gain,ff_cold,-6.30,dB,schematic\n"
                      "gain_100k,tt,-6.231,dB,schematic\n")
    monkeypatch.chdir(ROOT)
    assert results_table().main(["results_table.py", str(values)]) == 0
    lines = {line.split(" | ")[0]: line for line in capsys.readouterr().out.splitlines()}
    assert "**-6.399**" in lines["| clk20_gain (stretch)"] and "| -6.3 |" in lines["| clk20_gain (stretch)"]
    assert "**" not in lines["| gain_100k"]


def test_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    try:
        results_table().main(["results_table.py", str(tmp_path / "none.csv")])
    except OSError:
        return
    raise AssertionError("a missing values file must fail")
