"""Tests of the trim procedure's search and of the trim table reader, on known answers."""

import re

import pytest

from ransc import bench, trim


def linear(f0, step):
    """A clock that rises by `step` Hz per code from f0 at code 0."""
    return lambda code: f0 + step * code


@pytest.mark.parametrize("f0, step, expected", [
    (0.80e6, 0.05e6, 4),   # 1.00 MHz exactly at code 4
    (0.83e6, 0.05e6, 3),   # 0.98 (3) against 1.03 (4): 3 is nearer
    (0.84e6, 0.05e6, 3),   # 0.99 (3) against 1.04 (4): 3 is nearer
    (0.86e6, 0.05e6, 3),   # 1.01 (3) against 0.96 (2): 3 is nearer
    (0.70e6, 0.03e6, 7),   # the target lies above code 7: the top code
    (1.10e6, 0.05e6, 0),   # the target lies below code 0: the bottom code
])
def test_search_picks_the_nearest_code(f0, step, expected):
    f = linear(f0, step)
    nearest = min(range(8), key=lambda c: abs(f(c) - 1e6))
    code, seen = trim.search(f, target=1e6)
    assert code == nearest
    assert len(seen) <= 4, "the search takes four runs at most, not eight"


def test_search_expected_codes():
    assert trim.search(linear(0.80e6, 0.05e6), target=1e6)[0] == 4
    assert trim.search(linear(0.84e6, 0.05e6), target=1e6)[0] == 3     # 0.99 beats 1.04
    assert trim.search(linear(0.86e6, 0.05e6), target=1e6)[0] == 3     # 1.01 beats 0.96
    assert trim.search(linear(0.70e6, 0.03e6), target=1e6)[0] == 7
    assert trim.search(linear(1.10e6, 0.05e6), target=1e6)[0] == 0


def test_search_follows_an_uneven_law():
    law = {0: 0.70e6, 1: 0.74e6, 2: 0.79e6, 3: 0.85e6, 4: 0.92e6, 5: 1.03e6, 6: 1.12e6, 7: 1.20e6}
    assert trim.search(law.__getitem__, target=1e6)[0] == 5
    law[5] = 1.09e6                                       # now 0.92 is nearer than 1.09
    assert trim.search(law.__getitem__, target=1e6)[0] == 4


def test_a_clock_that_falls_with_the_code_is_refused():
    with pytest.raises(bench.BenchError, match="does not rise"):
        trim.check_monotonic({0: 1.0e6, 4: 0.9e6})
    with pytest.raises(bench.BenchError, match="does not rise"):
        trim.check_monotonic({2: 1.0e6, 3: 1.0e6})
    trim.check_monotonic({0: 0.8e6, 4: 1.0e6, 6: 1.1e6})


def test_a_sample_is_told_from_its_header():
    corner = '.lib "/k/cornerMOSlv.lib" mos_ff\n.lib "/k/cornerRES.lib" res_bcs\n.option seed=1\n'
    assert not trim.is_sample(corner)
    assert trim.is_sample(corner.replace("mos_ff", "mos_ff_mismatch"))
    assert not trim.is_sample(trim.nominal(corner.replace("mos_ff", "mos_ff_mismatch")))


def test_nominal_header_takes_search_conditions():
    header = "\n".join([
        '.lib "/k/cornerMOSlv.lib" mos_ss_mismatch',
        '.lib "/k/cornerCAP.lib" cap_bcs',
        ".option seed=7",
        ".temp 0",
        ".param vdd=1.08",
    ])
    out = trim.nominal(header)
    assert "mos_ss\n" in out + "\n" and "mismatch" not in out
    assert ".temp 27" in out and ".temp 0" not in out
    assert ".param vdd=1.2" in out and "1.08" not in out
    assert "cap_bcs" in out


def test_trim_table_is_read(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("# generated\nprocess,code,freq_mhz_at_search\ntt,4,1.0\nss,1,0.99\nff,6,1.01\n")
    assert bench.trim_code("tt", table) == 4
    assert bench.trim_code("ss", table) == 1
    assert bench.trim_code("ff", table) == 6


@pytest.mark.parametrize("text, message", [
    ("process,code\ntt,4\n", "no trim code for process 'ss'"),
    ("process,code\nss,9\n", "code 0-7"),
    ("process,code\nss,four\n", "code 0-7"),
    ("process,code\nss\n", "code 0-7"),
    ("", "no trim code"),
])
def test_a_bad_trim_table_fails(tmp_path, text, message):
    table = tmp_path / "codes.csv"
    table.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.trim_code("ss", table)


def test_a_missing_trim_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no trim table"):
        bench.trim_code("tt", tmp_path / "absent.csv")


def test_the_committed_table_has_every_process():
    for process in trim.PROCESSES:
        assert 0 <= bench.trim_code(process) <= 7


def _switches(text, pattern):
    return {m[0]: (m[1], m[2]) for m in re.findall(pattern, text, re.M)}


def test_clock_bench_loads_are_the_power_switches():
    """benches/clock.sp loads the drivers with copies of ransc_power's switch gates;
    the copies must keep the switches' sizes."""
    from ransc.bench import ROOT
    power = _switches((ROOT / "cells" / "ransc_power.spice").read_text(),
                      r"^XS(\d[AB])\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_\w+\s+w=(\S+)\s+l=(\S+)")
    loads = _switches((ROOT / "benches" / "clock.sp").read_text(),
                      r"^XL(\d[AB])\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_\w+\s+w=(\S+)\s+l=(\S+)")
    assert len(power) == 8
    assert loads == power


def test_a_code_off_the_table_is_refused_before_any_figure(tmp_path, monkeypatch, capsys):
    table = tmp_path / "codes.csv"
    table.write_text("process,code\ntt,4\n")
    monkeypatch.setattr(trim, "trim_code", lambda process: bench.trim_code(process, table))
    # the product's own target: code 4 lands on it, and a law 0.04 MHz faster picks code 3
    f0 = trim.TARGET_HZ - 4 * 0.05e6
    assert trim.checked_code("tt", linear(f0, 0.05e6)) == 4
    with pytest.raises(bench.BenchError, match="picked code 3 for process tt, but"):
        trim.checked_code("tt", linear(f0 + 0.04e6, 0.05e6))
    assert "freq_mhz" not in capsys.readouterr().out


def test_clock_against_the_table_at_the_search_conditions_only(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("process,code,freq_mhz_at_search\ntt,4,1.0\nss,6,0.8\n")
    assert bench.clock_vs_table("tt", 1.05, 1.2, 27, table) == pytest.approx(5.0)
    assert bench.clock_vs_table("tt", 0.85, 1.2, 27, table) == pytest.approx(-15.0)
    # the process's own figure, not another's
    assert bench.clock_vs_table("ss", 0.84, 1.2, 27, table) == pytest.approx(5.0)
    assert bench.clock_vs_table("tt", 0.85, 1.08, 27, table) is None
    assert bench.clock_vs_table("tt", 0.85, 1.2, 70, table) is None


def test_clock_against_a_table_without_its_figure_fails(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("process,code\ntt,4\n")
    with pytest.raises(bench.BenchError, match="no clock at the search"):
        bench.clock_vs_table("tt", 1.0, 1.2, 27, table)
    table.write_text("process,code,freq\ntt,4,fast\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.clock_vs_table("tt", 1.0, 1.2, 27, table)


LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0
"""


def test_only_a_corners_own_run_searches(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    corner = '.lib "/k/cornerMOSlv.lib" mos_ss\n.option seed=1\n'
    own = tmp_path / "spec" / "clock" / "slow"
    assert trim.corner_conditions("slow", limits) == (1.08, 0.0)
    assert trim.own_run(corner, "slow", 1.08, 0, own, limits)
    assert not trim.own_run(corner, "slow", 1.32, 0, own.with_name("slow_temp_0_vdd_1.32"), limits)   # a crossing
    assert not trim.own_run(corner, "slow", 1.08, 70, own.with_name("slow_temp_70_vdd_1.08"), limits)  # another temperature
    # a crossing on the corner's own supply and temperature: the same run as the corner's, which searches
    assert not trim.own_run(corner, "slow", 1.08, 0, own.with_name("slow_temp_0_vdd_1.08"), limits)
    assert not trim.own_run(corner, "tt", 1.08, 0, own.with_name("tt"), limits)   # the slow corner's conditions, not tt's
    assert trim.own_run(corner, "tt", 1.2, 27, own.with_name("tt"), limits)
    assert not trim.own_run(corner.replace("mos_ss", "mos_ss_mismatch"), "slow", 1.08, 0,
                            own.with_name("slow_sample_1"), limits)   # a sample


def test_corner_conditions_refuse_what_they_cannot_read(tmp_path):
    limits = tmp_path / "limits.toml"
    with pytest.raises(bench.BenchError, match="cannot read"):
        trim.corner_conditions("tt", limits)                         # no file
    limits.write_text(LIMITS)
    with pytest.raises(bench.BenchError, match="no corner 'nokit'"):
        trim.corner_conditions("nokit", limits)
    limits.write_text('[[corner]]\nname = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(bench.BenchError, match="no numeric"):
        trim.corner_conditions("tt", limits)
    limits.write_text("[[corner]\nname = tt")
    with pytest.raises(bench.BenchError, match="cannot read"):
        trim.corner_conditions("tt", limits)


def test_the_locked_corners_are_read():
    assert trim.corner_conditions("tt") == (1.2, 27.0)
    assert trim.corner_conditions("slow") == (1.08, 0.0)
    assert trim.corner_conditions("fast") == (1.32, 70.0)
