"""Tests of the characterisation records' rows (ransc/characterise.py)."""

import concurrent.futures

import pytest

from ransc import characterise
from ransc.bench import BenchError, fail_on_failed_rows


def done(value=None, error=None):
    job = concurrent.futures.Future()
    if error is None:
        job.set_result(value)
    else:
        job.set_exception(error)
    return job


def test_a_load_point_that_ran_is_marked_ran():
    row = characterise.point_row(done(["tt", "5.260", 10, "0.5725", "0.9542", "83.00", "14.64", "0.8900", "12.5"]),
                                 "tt", 5, 10)
    assert row == "tt,5.260,10,0.5725,0.9542,83.00,14.64,0.8900,12.5,ran"


def test_a_load_point_that_failed_stays_as_a_row_with_its_reason():
    row = characterise.point_row(done(error=BenchError("ngspice failed, timestep too small")), "tt", 2, 10)
    fields = row.split(",")
    assert fields[:3] == ["tt", "2 set", "10"]
    assert fields[3:9] == [""] * 6
    assert fields[9] == "failed: ngspice failed; timestep too small"
    assert len(fields) == 10


def test_a_record_with_a_failed_run_fails_once_written():
    ran = characterise.point_row(done(["tt", "1.173", 10, "0.5928", "0.9880", "61.30", "3.85", "0.8906", "18.34"]),
                                 "tt", 1, 10)
    failed = characterise.point_row(done(error=BenchError("ngspice failed")), "tt", 2, 10)
    fail_on_failed_rows([ran], "out.csv")
    with pytest.raises(BenchError, match="some runs failed: see out.csv"):
        fail_on_failed_rows([ran, failed], "out.csv")


def test_an_ibias_point_that_failed_stays_as_a_row_with_its_reason():
    ran = characterise.ibias_row(done(["fast", 50, "1.0560", "51.3", "0.1481"]), "fast", 50)
    failed = characterise.ibias_row(done(error=BenchError("ngspice failed, timestep too small")), "fast", 40)
    assert ran == "fast,50,1.0560,51.3,0.1481,ran"
    assert failed == "fast,40,,,,failed: ngspice failed; timestep too small"
    with pytest.raises(BenchError, match="some runs failed"):
        fail_on_failed_rows([ran, failed], "out.csv")
