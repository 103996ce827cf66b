"""Tests of the ramp and dip figures (ransc/ramps.py) on the self-made start-up record."""

import math
import pathlib
import sys

import pytest

from ransc import measure, ramps

CASES = pathlib.Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as K  # noqa: E402


@pytest.fixture
def record():
    return measure.read_wrdata(CASES / "bench.txt")


def test_t90_is_timed_from_the_given_start(record):
    f = ramps.figures_of(record, 0.5e-6)
    assert f["t90_us"] == pytest.approx(1e6 * K.BENCH_TAU * math.log(10) - 0.5, abs=0.1)
    assert f["iin_peak_ua"] == pytest.approx(1e6 * K.BENCH_IIN, abs=1e-9)
    assert f["phase_overlap_ns"] == 0.0


def test_the_stress_figures_cover_the_whole_record(record):
    whole = ramps.figures_of(record, 0.0)
    late = ramps.figures_of(record, 0.5e-6)
    assert (late["cb_min_v"], late["ct_over_vin_v"]) == (whole["cb_min_v"], whole["ct_over_vin_v"])


def test_t90_after_a_dip_counts_from_its_end(record):
    # the rise seen from 0.2 us on, its end at 0.7 us: the same crossing, 0.7 us later start
    f = ramps.figures_of(record, 0.7e-6, 0.2e-6)
    assert f["t90_us"] == pytest.approx(1e6 * K.BENCH_TAU * math.log(10) - 0.7, abs=0.1)


def test_a_start_past_the_record_fails(record):
    with pytest.raises(ramps.BenchError):
        ramps.after(record, record["time"][-1] + 1.0)


def test_the_dip_and_the_ramp_replace_lines_the_deck_has():
    dip = ramps.deck_for("dip_0.5v")
    assert "tstop=250u" in dip and f" {ramps.DIP_LOW} " in dip
    assert ".param tramp=1m" in ramps.deck_for("ramp_1ms")
    assert ".param tramp=1u tstop=70u" in ramps.deck_for("ramp_1us")
