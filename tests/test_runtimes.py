"""Tests of the run-time table: each bench's longest run against its time-out."""

import os

import pytest

from ransc import runtimes
from ransc.bench import BenchError

CONFIG = """
[[bench]]
name = "load"
command = "python3 -m ransc.bench load"
minutes = 15

[[bench]]
name = "clock"
command = "python3 -m ransc.trim"
minutes = 30
"""


def run(folder, start, end):
    """A run folder of signoff whose first file is written at `start` and its last at `end` (s)."""
    folder.mkdir(parents=True)
    for name, when in (("command.log.cmd", start), ("deck.sp", (start + end) / 2), ("command.log", end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_the_longest_run_of_each_bench(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    run(tmp_path / "out" / "spec" / "load" / "tt", 1000, 1300)
    run(tmp_path / "out" / "spec" / "load" / "slow_vdd_1.08", 1000, 1480)     # the longer, in the other order
    run(tmp_path / "out" / "spec" / "load" / "fast", 1000, 1100)
    run(tmp_path / "out" / "spec" / "clock" / "tt", 5000, 5060)
    rows = runtimes.longest(tmp_path / "c.toml", tmp_path / "out")
    assert rows == [("load", "spec/load/slow_vdd_1.08", 480.0, 900.0, 3), ("clock", "spec/clock/tt", 60.0, 1800.0, 1)]
    # a fault's rerun counts as a run of its bench
    run(tmp_path / "out" / "faults" / "f1" / "run" / "spec" / "clock" / "tt", 0, 700)
    rows = runtimes.longest(tmp_path / "c.toml", tmp_path / "out")
    assert rows[1] == ("clock", "faults/f1/run/spec/clock/tt", 700.0, 1800.0, 2)


def test_a_missing_run_or_bench_fails(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    run(tmp_path / "out" / "spec" / "load" / "tt", 0, 10)
    with pytest.raises(BenchError, match="no run of bench clock"):
        runtimes.longest(tmp_path / "c.toml", tmp_path / "out")
    (tmp_path / "out" / "spec" / "clock" / "tt").mkdir(parents=True)
    with pytest.raises(BenchError, match="no command.log.cmd or run.log.cmd"):
        runtimes.longest(tmp_path / "c.toml", tmp_path / "out")


def test_a_configuration_it_cannot_read_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        runtimes.timeouts(tmp_path / "none.toml")
    (tmp_path / "c.toml").write_text('[[bench]]\nname = "load"\n')
    with pytest.raises(BenchError, match="time-out"):
        runtimes.timeouts(tmp_path / "c.toml")
    (tmp_path / "c.toml").write_text('[models]\nno_liberty = "x"\n')
    with pytest.raises(BenchError, match="no \\[\\[bench\\]\\]"):
        runtimes.timeouts(tmp_path / "c.toml")


def test_the_project_configuration_is_read():
    minutes = runtimes.timeouts(runtimes.pathlib.Path(__file__).resolve().parent.parent / "signoff" / "ransc.toml")
    assert {"clock", "load", "noload", "startup", "startup_slow", "model"} <= set(minutes)
