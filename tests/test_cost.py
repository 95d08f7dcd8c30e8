import pytest

from kelbiq import cost


def log(path, seconds=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "Circuit: * run at tt\n"
    if seconds is not None:
        text += f"Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = {seconds}\n"
    path.write_text(text)


def test_runs_add_up_by_bench_and_fault(tmp_path):
    log(tmp_path / "spec" / "tone" / "tt" / "run.log", 120)
    log(tmp_path / "spec" / "tone" / "ss_cold" / "run.log", 60)
    log(tmp_path / "spec" / "model" / "tt" / "blocks.log", 30)
    log(tmp_path / "spec" / "model" / "tt" / "record.log", 90)
    log(tmp_path / "faults" / "j_uncrossed" / "spec" / "tone" / "tt" / "run.log", 240)
    (tmp_path / "spec" / "tone" / "tt" / "extract.log").write_text("Magic extraction\n")
    (tmp_path / "cells" / "int1").mkdir(parents=True)
    (tmp_path / "cells" / "int1" / "netgen.log").write_text("Contents of circuit 1:  Circuit: 'x'\n")
    seconds, runs, untimed = cost.costs(tmp_path)
    assert seconds == {"tone": 180, "model": 120, "faults/j_uncrossed: tone": 240}
    assert runs == {"tone": 2, "model": 2, "faults/j_uncrossed: tone": 1}
    assert not untimed


def test_log_without_a_timing_line_is_listed(tmp_path, capsys):
    log(tmp_path / "spec" / "sweep" / "tt" / "run.log")
    seconds, runs, untimed = cost.costs(tmp_path)
    assert untimed == {"sweep": 1} and not seconds
    assert cost.main([str(tmp_path)]) == 0
    assert "1 logs without a timing line" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert cost.main([str(tmp_path / "none")]) == 1
