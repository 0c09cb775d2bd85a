# -----------------------------------------------------------------------------
# test_bench_cpu.py   CI budget tally of signoff's run folders
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_cpu  # noqa: E402

TICKS = os.sysconf("SC_CLK_TCK")


def deck_run(folder, user_s, system_s):
    folder.mkdir(parents=True)
    fields = " ".join(["0"] * 10)
    line = f"4242 (ngspice) S {fields} {int(user_s * TICKS)} {int(system_s * TICKS)} 0 0"
    (folder / "run.log").write_text(f"figure = 1\n{line}\n")


def command_run(folder, cpu_s):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"cpu_s = 1\nfigure = 2\ncpu_s = {cpu_s}\n")


def test_budget_known_answer(tmp_path):
    deck_run(tmp_path / "a" / "spec" / "pfdcp" / "tt", 60, 30)
    command_run(tmp_path / "a" / "spec" / "model" / "tt", 600)
    deck_run(tmp_path / "a" / "faults" / "slip" / "spec" / "pfdcp" / "tt", 120, 0)
    command_run(tmp_path / "b" / "spec" / "ring" / "ss_hot", 30)
    figures = bench_cpu.budget([tmp_path / "a", tmp_path / "b"], setup_s=300, wall_s=1800)
    assert figures["cpu_min"] == pytest.approx((90 + 600 + 120 + 30) / 60)
    assert figures["longest_min"] == pytest.approx(10.0)
    assert figures["longest_run"] == "model/tt"
    assert figures["serial_min"] == pytest.approx(15.0)
    assert figures["wall_min"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(5, 700), (700, 5)])
def test_longest_either_order(tmp_path, order):
    command_run(tmp_path / "x" / "first", order[0])
    command_run(tmp_path / "x" / "second", order[1])
    seconds, name = bench_cpu.longest([("x", tmp_path / "x" / "first"), ("x", tmp_path / "x" / "second")])
    assert seconds == 700
    assert name == ("x/first" if order[0] == 700 else "x/second")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(LookupError):
        bench_cpu.budget([tmp_path / "none"], setup_s=0, wall_s=0)
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(LookupError):
        bench_cpu.budget([tmp_path / "empty"], setup_s=0, wall_s=0)
    assert bench_cpu.budget_main(["--setup-s", "1", "--wall-s", "2", "--cores", "8",
                                  str(tmp_path / "none" / "report.json")]) == 1


def test_tables_with_faults(tmp_path, capsys):
    deck_run(tmp_path / "spec" / "pfdcp" / "tt", 60, 30)
    command_run(tmp_path / "spec" / "model" / "tt", 600)
    deck_run(tmp_path / "faults" / "slip" / "spec" / "pfdcp" / "tt", 120, 0)
    assert bench_cpu.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:3] == ["total", "2", "11.50"] for line in lines)
    assert any(line.split()[:3] == ["slip", "1", "2.00"] for line in lines)
    assert any(line.split()[:3] == ["whole", "3", "13.50"] for line in lines)
