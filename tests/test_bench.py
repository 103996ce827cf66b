"""Tests of the whole-converter figures (ransc/bench.py) on a self-made record with
known answers (tests/cases/bench.txt, written by tests/cases/make_cases.py)."""

import math
import os
import pathlib
import re
import sys

import numpy as np
import pytest

from ransc import bench, measure

CASES = pathlib.Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases as K  # noqa: E402


@pytest.fixture
def record():
    return measure.read_wrdata(CASES / "bench.txt")


def test_load_figures_have_known_values(record):
    f = bench.load_figures(record)
    assert f["vout_v"] == pytest.approx(K.BENCH_VOUT, abs=1e-5)
    assert f["vout_ratio"] == pytest.approx(K.BENCH_VOUT / (K.BENCH_VIN / 2), abs=2e-5)
    expected = 100 * K.BENCH_VOUT * K.BENCH_ILOAD / (K.BENCH_VIN * K.BENCH_IIN)
    assert f["efficiency_pct"] == pytest.approx(expected, abs=2e-3)
    # the triangle's 4 mV plus what is left of the exponential rise in the first
    # settled period (under 20 uV)
    assert f["ripple_mv"] == pytest.approx(1e3 * K.SETTLE_RIPPLE, abs=0.02)
    assert f["freq_mhz"] == pytest.approx(1.0, abs=1e-6)
    assert f["iload_ua"] == pytest.approx(1e6 * K.BENCH_ILOAD, abs=1e-9)
    # the pin's kick and VN's, told apart: 4 mV and 0.5 mV
    assert f["ibias_ripple_mv"] == pytest.approx(1e3 * K.BENCH_IBIAS_PP, abs=1e-3)
    assert f["vn_ripple_mv"] == pytest.approx(1e3 * K.BENCH_VN_PP, abs=1e-3)


def test_load_figures_interleave_and_dead_time(record):
    f = bench.load_figures(record)
    up, down = K.BENCH_G2
    # phase 1 runs from its rise to phase 2's, at a constant input current
    assert f["phase_charge_ratio"] == pytest.approx(up / (K.T_CLK - up), rel=1e-4)
    # phase 1 falls 0.5 us after its rise; phase 2 rises 50 ns later and falls 50 ns
    # before the next phase-1 rise
    assert f["nonoverlap_ns"] == pytest.approx(50.0, abs=0.01)


def test_the_input_ripple_is_the_worst_peak_to_peak_of_vin_in_one_period(record):
    assert bench.load_figures(record)["vin_ripple_mv"] == pytest.approx(0.0, abs=1e-9)   # a stiff input
    t = record["time"]
    # a 2 mV sawtooth at the clock on the input
    record["v(vin)"] = record["v(vin)"] + 2e-3 * ((t / K.T_CLK) % 1.0)
    # the record is sampled every 5-80 ns, so the sawtooth's top is read up to 8% low
    assert bench.load_figures(record)["vin_ripple_mv"] == pytest.approx(2.0, abs=0.1)
    # on a stiff input, one sample 5 mV low in a late period: that period's 5 mV
    record["v(vin)"] = K.BENCH_VIN + 0.0 * t
    record["v(vin)"][abs(t - (t[-1] - 2.5 * K.T_CLK)).argmin()] -= 5e-3
    assert bench.load_figures(record)["vin_ripple_mv"] == pytest.approx(5.0, abs=1e-6)


def test_startup_overlap_is_zero_for_exclusive_phases(record):
    assert bench.startup_figures(record)["phase_overlap_ns"] == 0.0


def test_efficiency_refuses_a_source_current_of_the_wrong_sign(record):
    record["i(vsrc)"] = -record["i(vsrc)"]
    with pytest.raises(measure.MeasureError):
        bench.load_figures(record)


def test_noload_current_is_the_input_current(record):
    assert bench.noload_figures(record)["iin_ua"] == pytest.approx(1e6 * K.BENCH_IIN, abs=1e-9)


def test_startup_figures_pick_the_worse_branch_in_either_order(record):
    f = bench.startup_figures(record)
    # the deeper CB dip is branch B's, the higher CT peak is branch A's
    assert f["cb_min_v"] == pytest.approx(min(v for _, v in K.BENCH_CB_DIP.values()), abs=1e-9)
    assert f["ct_over_vin_v"] == pytest.approx(max(v for _, v in K.BENCH_CT_PEAK.values()), abs=1e-9)
    assert K.BENCH_CB_DIP["b"][1] < K.BENCH_CB_DIP["a"][1] and K.BENCH_CT_PEAK["a"][1] > K.BENCH_CT_PEAK["b"][1]
    # the same record with the branches swapped gives the same worst figures
    swapped = dict(record)
    for node in ("ct", "xpwr.cb"):
        swapped[f"v(xdut.{node}a)"], swapped[f"v(xdut.{node}b)"] = (
            record[f"v(xdut.{node}b)"], record[f"v(xdut.{node}a)"])
    g = bench.startup_figures(swapped)
    assert (g["cb_min_v"], g["ct_over_vin_v"]) == (f["cb_min_v"], f["ct_over_vin_v"])


def test_t90_is_tau_ln10_from_the_ramp_start(record):
    f = bench.startup_figures(record)
    assert f["t90_us"] == pytest.approx(1e6 * K.BENCH_TAU * math.log(10), abs=0.1)


def test_t90_from_the_end_of_a_slow_ramp(record, monkeypatch):
    # the same rise timed from 0.5 us on is 0.5 us shorter; the peak input current is
    # the record's constant one
    monkeypatch.setattr(bench, "deck_param", lambda deck, name: 0.5e-6)
    f = bench.startup_slow_figures(record)
    assert f["t90_us"] == pytest.approx(1e6 * K.BENCH_TAU * math.log(10) - 0.5, abs=0.1)
    assert f["iin_peak_ua"] == pytest.approx(1e6 * K.BENCH_IIN, abs=1e-9)
    assert f["phase_overlap_ns"] == 0.0
    # an output settled before the ramp ends gives a negative t90
    monkeypatch.setattr(bench, "deck_param", lambda deck, name: 3e-6)
    assert bench.startup_slow_figures(record)["t90_us"] == pytest.approx(1e6 * K.BENCH_TAU * math.log(10) - 3, abs=0.1)


def test_deck_param_reads_suffixes_and_refuses_a_missing_or_repeated_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param tramp=100u tstop=1.6m iload=5u\n.param cload=10p\n")
    assert bench.deck_param(deck, "tramp") == pytest.approx(100e-6)
    assert bench.deck_param(deck, "tstop") == pytest.approx(1.6e-3)
    assert bench.deck_param(deck, "cload") == pytest.approx(10e-12)
    with pytest.raises(bench.BenchError):
        bench.deck_param(deck, "tdip")
    deck.write_text(deck.read_text() + ".param tramp=5u\n")
    with pytest.raises(bench.BenchError):
        bench.deck_param(deck, "tramp")


def test_the_slow_ramp_deck_is_the_start_up_deck_with_a_slower_ramp():
    fast, slow = (bench.deck_param(bench.ROOT / "benches" / f"{name}.sp", "tramp") for name in ("startup", "startup_slow"))
    assert slow >= 20 * fast
    assert bench.deck_param(bench.ROOT / "benches" / "startup_slow.sp", "tstop") > slow


def test_a_record_that_never_settles_gives_no_figure(record):
    t = record["time"]
    record["v(vout)"] = 0.05 + 0.6 * t / t[-1]
    for figures in (bench.load_figures, bench.noload_figures, bench.startup_figures):
        with pytest.raises(measure.MeasureError, match="never settled"):
            figures(record)


@pytest.mark.parametrize("vector", ["i(vsink)", "v(ibias)", "v(xdut.vn)"])
def test_a_record_missing_a_vector_fails(record, vector):
    del record[vector]
    with pytest.raises(KeyError):
        bench.load_figures(record)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.main(["ransc.bench", "load"])
    with pytest.raises(bench.BenchError, match="usage"):
        bench.main(["ransc.bench", "nothing"])


def _fake_ngspice(tmp_path, monkeypatch, log, code=0):
    """An ngspice on PATH that prints the given log and exits with the given code."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xdut ransc",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node vout",
    "Error: no such vector v(xdut.g1)",
    "run simulation(s) aborted",
])
def test_an_ngspice_error_in_the_log_fails_the_run(tmp_path, monkeypatch, log):
    _fake_ngspice(tmp_path, monkeypatch, "Circuit: fake\n" + log + "\nDone.")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_ngspice(tmp_path, "deck", "* fake\n.end\n")


def test_a_clean_log_and_a_non_zero_exit(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "Circuit: fake\nNo. of Data Rows : 10\nreltol = 1e-4")
    bench.run_ngspice(tmp_path, "deck", "* fake\n.end\n")
    tool = tmp_path / "bin" / "ngspice"
    tool.write_text("#!/bin/sh\necho 'Circuit: fake'\nexit 1\n")
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.run_ngspice(tmp_path, "deck", "* fake\n.end\n")


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: its time step collapses unless the deck's last option line asks for the
# integration that the file passes_with names (trap, or gear with the finer step)
last=$(grep "^.option method=" "$2" | tail -n 1)
ok=no
if [ -f passes_with ] && [ "$(cat passes_with)" = trap ] && [ "$last" = ".option method=trap" ]; then ok=yes; fi
if [ -f passes_with ] && [ "$(cat passes_with)" = fine ] && [ "$last" = ".option method=gear" ] && grep -q "^.tran .* 0 1n$" "$2"; then ok=yes; fi
if [ $ok = yes ]; then
  echo "No. of Data Rows : 10"
else
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1.39678e-05, timestep = 2.5e-21: trouble with node "vin"'
  echo "run simulation(s) aborted"
fi
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE_NGSPICE)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    return run


DECK = "* deck\n.option method=gear\nR1 a 0 1\n.tran 2n 40u\n.end"


def test_a_run_whose_time_step_collapses_runs_again_with_trapezoidal_integration(fake_ngspice, capsys):
    fake_ngspice.joinpath("passes_with").write_text("trap")
    bench.run_ngspice(fake_ngspice, "load", DECK)
    assert fake_ngspice.joinpath("load.sp").read_text().endswith(".tran 2n 40u\n.option method=trap\n.end\n")
    assert "Timestep too small" in fake_ngspice.joinpath("load.gear.log").read_text()
    assert not fake_ngspice.joinpath("load.trap.log").exists()
    assert "No. of Data Rows" in fake_ngspice.joinpath("load.log").read_text()
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err == ""   # signoff reads a bench's output as its figures


def test_a_run_that_stops_with_trapezoidal_integration_too_runs_with_a_finer_step(fake_ngspice):
    fake_ngspice.joinpath("passes_with").write_text("fine")
    bench.run_ngspice(fake_ngspice, "load", DECK)
    deck = fake_ngspice.joinpath("load.sp").read_text()
    assert deck.endswith(".tran 2n 40u 0 1n\n.option method=trap\n.option method=gear\n.end\n")
    assert "Timestep too small" in fake_ngspice.joinpath("load.gear.log").read_text()
    assert "Timestep too small" in fake_ngspice.joinpath("load.trap.log").read_text()
    assert "No. of Data Rows" in fake_ngspice.joinpath("load.log").read_text()


def test_a_run_that_stops_all_three_ways_fails(fake_ngspice):
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.run_ngspice(fake_ngspice, "load", DECK)
    assert fake_ngspice.joinpath("load.trap.log").exists()


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "Circuit: fake\nError: unknown subckt: xdut ransc\nDone.")
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.run_ngspice(tmp_path, "load", DECK)
    assert not tmp_path.joinpath("load.gear.log").exists()


def test_the_finer_step_needs_one_plain_tran_line():
    assert bench.finer_step(DECK).count(".tran 2n 40u 0 1n") == 1
    with pytest.raises(bench.BenchError, match="one `.tran STEP STOP` line"):
        bench.finer_step("* deck\nR1 a 0 1\n.end")
    with pytest.raises(bench.BenchError, match="one `.tran STEP STOP` line"):
        bench.finer_step("* deck\n.tran 2n 40u 0 1n\n.end")
    with pytest.raises(bench.BenchError, match="must end with .end"):
        bench.finer_step("* deck\n.tran 2n 40u\n")


def test_a_deck_without_its_end_is_not_run_again():
    with pytest.raises(bench.BenchError, match="must end with .end"):
        bench.trapezoidal("* deck\nR1 a 0 1\n")


def _decoupling(text):
    """The MIM units from the input to ground, as (w, l) in instance order."""
    return [m for m in re.findall(r"^XCDEC\d+\s+vin\s+(?:0|vss)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.M | re.I)]


def test_every_deck_that_feeds_the_input_sees_the_top_cells_decoupling():
    """A deck that builds the input (a source through its 10 Ohm) either runs the top cell, which
    carries the input's decoupling, or wires the blocks itself and then carries the same units."""
    top = _decoupling((bench.ROOT / "cells" / "ransc.spice").read_text())
    assert len(top) == 2
    fed = 0
    for deck in sorted((bench.ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if not re.search(r"^RSRC\s+vsrc\s+vin\s", text, re.M | re.I):
            continue
        fed += 1
        if re.search(r"^XDUT\s.*\sransc\s*$", text, re.M | re.I):
            assert _decoupling(text) == [], f"{deck.name} runs the top cell and adds its own decoupling"
        else:
            assert _decoupling(text) == top, f"{deck.name} wires the blocks without the top cell's decoupling"
    assert fed >= 10


# The falling input: tests/cases/fall.txt, the converter settled, the input taken down and back

FALL_TIMES = {"tfall": K.FALL_T0 * 1e-6, "tdown": K.FALL_DOWN * 1e-6, "thold": K.FALL_HOLD * 1e-6,
              "tup": K.FALL_UP * 1e-6, "tstop": K.FALL_END * 1e-6, "tabove": 10e-6}


@pytest.fixture
def fall():
    return measure.read_wrdata(CASES / "fall.txt")


def _returned_us():
    return K.FALL_T0 + K.FALL_DOWN + K.FALL_HOLD + K.FALL_UP


def test_fall_figures_have_known_values(fall):
    f = bench.fall_figures(fall, FALL_TIMES)
    assert f["vout_before_v"] == pytest.approx(K.FALL_VOUT, abs=1e-4)
    # the output comes back linearly from 0 to FALL_VOUT plus the ripple's top at its end
    u0, u1 = K.FALL_VOUT_UP
    top = K.FALL_VOUT + K.settle_ripple(u1 * 1e-6)
    assert top == pytest.approx(K.FALL_VOUT + K.SETTLE_RIPPLE / 2)
    crossing = u0 + 0.9 * f["vout_before_v"] / top * (u1 - u0)
    assert f["recovery_us"] == pytest.approx(crossing - _returned_us(), abs=1e-3)
    assert f["uvlo_fall_v"] == pytest.approx(K.FALL_HOLD_V, abs=1e-6)
    assert f["uvlo_rise_v"] == pytest.approx(K.FALL_DET_V, abs=1e-6)
    assert f["vin_low_v"] == pytest.approx(K.FALL_LOW, abs=1e-9)
    assert f["phase_overlap_ns"] == 0.0
    assert f["phase_gap_ns"] == pytest.approx(50.0, abs=1e-3)     # 50 ns at either edge (make_cases.BENCH_G2)
    # the worse branch of each plate: CB of branch A, CT of branch B
    assert f["cb_min_v"] == pytest.approx(K.FALL_CB_DIP["a"][1], abs=1e-9)
    assert f["ct_over_vin_v"] == pytest.approx(K.FALL_CT_PEAK["b"][1], abs=1e-9)


def test_fall_recovery_is_negative_when_the_output_is_back_before_the_input(fall):
    # the same record read as if the return ended 2 us later
    times = dict(FALL_TIMES, tup=FALL_TIMES["tup"] + 2e-6)
    later = bench.fall_figures(fall, times)["recovery_us"]
    assert later == pytest.approx(bench.fall_figures(fall, FALL_TIMES)["recovery_us"] - 2, abs=1e-6)


def test_fall_phases_driven_together_in_the_hold_count(fall):
    t = fall["time"]
    both = (t > 26e-6) & (t < 26.5e-6)
    for net in ("v(xdut.g1)", "v(xdut.g2)"):
        fall[net] = np.where(both, fall["v(vin)"], fall[net])
    f = bench.fall_figures(fall, FALL_TIMES)
    overlap = f["phase_overlap_ns"]
    assert f["phase_gap_ns"] == -overlap
    first, last = t[both][0], t[both][-1]
    # both gates sit at VIN over the samples inside the window, and ramp linearly to the next ones outside
    assert 1e9 * (last - first) <= overlap <= 1e9 * (last - first) + 1e9 * 2 * np.max(np.diff(t))


def test_a_fall_record_that_stops_early_must_show_the_output_back(fall):
    early = dict(FALL_TIMES, tstop=FALL_TIMES["tstop"] + 10e-6)
    u0, u1 = K.FALL_VOUT_UP
    room = K.FALL_END - (u0 + 0.9 * (u1 - u0))          # about 13.5 us above 90% before the record ends
    bench.fall_figures(fall, dict(early, tabove=(room - 1) * 1e-6))
    with pytest.raises(measure.MeasureError, match="must show it there"):
        bench.fall_figures(fall, dict(early, tabove=(room + 1) * 1e-6))


def test_a_fall_record_cut_before_the_return_fails(fall):
    keep = fall["time"] <= (K.FALL_T0 + K.FALL_DOWN + K.FALL_HOLD + 1) * 1e-6
    cut = {name: values[keep] for name, values in fall.items()}
    with pytest.raises(measure.MeasureError, match="before the input's return"):
        bench.fall_figures(cut, FALL_TIMES)


def test_a_fall_record_missing_a_vector_fails(fall):
    del fall["v(xdut.xuvlo.det)"]
    with pytest.raises(measure.MeasureError, match="no v\\(xdut.xuvlo.det\\)"):
        bench.fall_figures(fall, FALL_TIMES)


def test_a_garbled_fall_record_fails(tmp_path):
    lines = (CASES / "fall.txt").read_text().splitlines()
    lines[400] = lines[400].replace("e-0", "e-0x", 1)
    (tmp_path / "fall.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(tmp_path / "fall.txt")


def test_a_fall_output_that_never_settles_or_never_comes_back_fails(fall):
    t = fall["time"]
    drifting = dict(fall, **{"v(vout)": 0.05 + 0.6 * t / t[-1]})
    with pytest.raises(measure.MeasureError, match="never settled"):
        bench.fall_figures(drifting, FALL_TIMES)
    stuck = dict(fall, **{"v(vout)": np.where(t > K.FALL_VOUT_DOWN[1] * 1e-6, 0.2, fall["v(vout)"])})
    with pytest.raises(measure.MeasureError, match="never reaches 90%"):
        bench.fall_figures(stuck, FALL_TIMES)


def test_a_lockout_that_never_holds_fails(fall):
    fall["v(xdut.hold)"] = np.zeros_like(fall["time"])
    with pytest.raises(measure.MeasureError, match="never rises through half"):
        bench.fall_figures(fall, FALL_TIMES)


def test_the_fall_deck_sets_its_times():
    times = bench.fall_times()
    assert set(times) == set(bench.FALL_TIMES)
    returned = times["tfall"] + times["tdown"] + times["thold"] + times["tup"]
    # the full record covers the recovery row's 100 us after the input's return
    assert times["tstop"] >= returned + 100e-6
    assert bench.deck_param(bench.FALL_DECK, "vlow") == pytest.approx(0.2)


def test_a_slow_ramp_record_that_stops_early_must_show_the_output_above_90_percent(record):
    # the bench record's output passes 90% at tau ln 10 (2.3 us) and the record runs to about 30.45 us
    end = record["time"][-1]
    times = {"tramp": 0.5e-6, "tstop": end + 10e-6, "tabove": 20e-6}
    bench.startup_slow_figures(record, times)
    with pytest.raises(measure.MeasureError, match="must show it there"):
        bench.startup_slow_figures(record, dict(times, tabove=end - 1e-6))
    # a record of its full length needs no margin
    bench.startup_slow_figures(record, dict(times, tstop=end, tabove=end))


def test_the_slow_ramp_record_covers_its_row():
    deck = bench.SLOW_DECK
    # t90 is allowed 100 us after the ramp's end, and the final value two 5-period windows at 0.8 MHz
    assert bench.deck_param(deck, "tstop") >= bench.deck_param(deck, "tramp") + 100e-6 + 12.5e-6
    assert bench.deck_param(deck, "tcheck") - bench.deck_param(deck, "tabove") > bench.deck_param(deck, "tramp")
