import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_cost  # noqa: E402
from bench_cost import CostError, bench_costs, simulation_seconds  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def plain_run(folder, start, seconds):
    touch(folder / "run.sp", start - 1)
    touch(folder / "run.log.cmd", start)
    touch(folder / "run.log", start + seconds)


def test_plain_deck_counts_from_its_command_line(tmp_path):
    plain_run(tmp_path / "tt", 1000, 42)
    assert simulation_seconds(tmp_path / "tt") == pytest.approx(42)


def test_command_bench_adds_its_simulations(tmp_path):
    folder = tmp_path / "tt"
    touch(folder / "command.log.cmd", 990)
    for name, start, seconds in (("search", 1000, 60), ("chain", 1060, 150), ("tones", 1060, 90)):
        touch(folder / f"{name}.sp", start)
        touch(folder / f"{name}.log", start + seconds)
    touch(folder / "command.log", 1300)
    assert simulation_seconds(folder) == pytest.approx(300)


def test_command_without_decks_counts_its_own_log(tmp_path):
    touch(tmp_path / "command.log.cmd", 1000)
    touch(tmp_path / "command.log", 1075)
    assert simulation_seconds(tmp_path) == pytest.approx(75)


def test_benches_are_keyed_by_group_and_bench(tmp_path):
    plain_run(tmp_path / "spec" / "chip" / "tt", 1000, 300)
    plain_run(tmp_path / "spec" / "chip" / "tt_sample_1", 1000, 100)
    plain_run(tmp_path / "spec" / "trim" / "tt", 1000, 60)
    plain_run(tmp_path / "faults" / "slip" / "run" / "spec" / "dacloop" / "tt", 1000, 5)
    plain_run(tmp_path / "faults" / "slip", 990, 400)
    costs = bench_costs(tmp_path)
    assert sorted(costs) == ["faults/slip", "spec/chip", "spec/trim"]
    assert sorted(costs["spec/chip"]) == pytest.approx([100, 300])
    text = bench_cost.table(costs)
    assert text.index("spec/chip") < text.index("spec/trim") < text.index("faults/slip")
    assert "     - 465\n" in text


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "run.log").unlink(), "no run.log"),
    (lambda folder: os.utime(folder / "run.log", (10, 10)), "older than its deck"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    folder = tmp_path / "spec" / "chip" / "tt"
    plain_run(folder, 1000, 300)
    damage(folder)
    touch(folder / "post.log", 2000)
    with pytest.raises(CostError, match=message):
        simulation_seconds(folder)


def test_run_that_left_no_log_fails_the_table(tmp_path):
    plain_run(tmp_path / "spec" / "chip" / "tt", 1000, 300)
    (tmp_path / "spec" / "chip" / "tt" / "run.log").unlink()
    with pytest.raises(CostError, match="no run.log"):
        bench_costs(tmp_path)


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert bench_cost.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
    assert bench_cost.main([str(tmp_path / "absent")]) == 1
