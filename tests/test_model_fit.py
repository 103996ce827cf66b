"""The model bench's own code (ransc/model.py): netlist reading, deck parameters, and the
model run through Icarus against its exact closed form."""

import pathlib

import pytest

from ransc import model
from ransc.bench import BenchError

CASES = pathlib.Path(__file__).parent / "cases"


def test_spice_numbers():
    assert model.si("60u") == pytest.approx(60e-6)
    assert model.si("1.5e-13") == pytest.approx(1.5e-13)
    assert model.si("150f") == pytest.approx(150e-15)
    assert model.si("2meg") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        model.si("6o")


def test_core_capacitors_of_a_drawn_case():
    mims, wires = model.core_capacitors(CASES / "core_extracted.spice")
    assert sorted((a, b) for a, b, _, _ in mims) == [("cta", "cba")] * 2 + [("ctb", "cbb")] * 2 + [("vout", "vss")] * 2
    assert sorted({(round(w * 1e6, 6), round(l * 1e6, 6)) for _, _, w, l in mims}) == [(60, 60), (75, 75)]
    assert ("vss", "cba", pytest.approx(150e-15)) in [(a, b, pytest.approx(c)) for a, b, c in wires]
    assert len(wires) == 7


def test_read_core_sums_branches_and_plates(monkeypatch):
    # 1 pF a 60 um unit, 2 pF a 75 um unit, in place of the kit's MIM deck
    monkeypatch.setattr(model, "mim_farads", lambda folder, header, sizes: {s: (1e-12 if s[0] < 70e-6 else 2e-12)
                                                                           for s in sizes})
    p = model.read_core(None, None, CASES / "core_extracted.spice")
    assert p["CFLY"] == pytest.approx((2e-12 + 10e-15 + 2e-12) / 2)      # Cw2 joins branch A's Cfly
    assert p["CRES"] == pytest.approx(4e-12 + 100e-15)
    assert p["CPT"] == pytest.approx((50e-15 + 60e-15) / 2)
    assert p["CPB"] == pytest.approx((150e-15 + 150e-15) / 2)


def test_a_core_without_two_branches_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "mim_farads", lambda folder, header, sizes: {s: 1e-12 for s in sizes})
    one = tmp_path / "one.spice"
    one.write_text(".subckt ransc_power VIN VSS VOUT\nX0 cta cba cap_cmim w=60u l=60u\n.ends\n")
    with pytest.raises(BenchError, match="two flying"):
        model.read_core(None, None, one)
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt ransc_power VIN VSS VOUT\nX0 cta cba cap_cmim w=60u l=60u\n")
    with pytest.raises(BenchError, match="no complete"):
        model.core_subckt(cut)


def test_with_params_sets_one_line_or_refuses():
    text = ".param tramp=1u tstop=40u iload=5u\n.param period=1u tdead=40n\n"
    out = model.with_params(text, period=9.9e-07, iload=2e-05)
    assert ".param period=9.9e-07 tdead=40n" in out
    assert "iload=2e-05" in out
    with pytest.raises(BenchError):
        model.with_params(text, nothere=1.0)


PRODUCT = dict(CFLY=21.6e-12, CRES=76e-12, CLOAD=10e-12, CPT=0.0, CPB=0.0, RSW=0.0, RV=0.0, F0=1.0e6, FA=14.0,
               FV=0.0, TDEAD=45e-9, IQ0=0.1e-6, IQV=0.0)


def test_model_run_meets_the_exact_closed_form(tmp_path):
    # switches of no resistance: the charge is shared at once and the closed form is exact
    cf, co, f, td, i, vin = 21.6e-12, 86e-12, 1.0e6, 45e-9, 5e-6, 1.2
    got = model.run_model(tmp_path, PRODUCT, vin, i, 4)
    cn, tp, t = co + 2 * cf, 0.5 / f - td, 1 / f
    v1 = vin / 2 - ((co - 2 * cf) * tp / cn + td) * i / (4 * cf)
    mean = (tp * (v1 - i * tp / (2 * cn)) + td * (v1 - i * tp / cn - i * td / (2 * co))) / (t / 2)
    assert got["vout_avg"] == pytest.approx(mean, abs=5e-6)
    assert got["iin_avg"] == pytest.approx(i / 2 + 0.1e-6, rel=1e-5)
    assert got["freq"] == pytest.approx(f, rel=1e-6)


def test_model_run_refuses_missing_parameters(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model.run_model(tmp_path, {"CFLY": 1e-12}, 1.2, 5e-6, 4)


def test_switch_resistance_is_found_from_two_loads(tmp_path):
    # two points the model itself made at 3 kOhm: the search must give them back
    truth = dict(PRODUCT, RSW=3e3, IQ0=0.0)
    points = [dict(vin=1.2, iload=i, vout=model.run_model(tmp_path, truth, 1.2, i, 4)["vout_avg"])
              for i in (2e-6, 10e-6)]
    assert model.fit_switch(tmp_path, dict(truth, RSW=0.0), points, 4) == pytest.approx(3e3, rel=2e-3)


def test_switch_resistance_below_zero_is_refused(tmp_path):
    flat = [dict(vin=1.2, iload=2e-6, vout=0.59), dict(vin=1.2, iload=10e-6, vout=0.589)]
    with pytest.raises(BenchError, match="misses a term"):
        model.fit_switch(tmp_path, PRODUCT, flat, 4)


def test_switches_lower_the_ripple(tmp_path):
    at_once = model.run_model(tmp_path, PRODUCT, 1.2, 5e-6, 4)
    through = model.run_model(tmp_path, dict(PRODUCT, RSW=3e3), 1.2, 5e-6, 4)
    assert through["ripple"] < 0.8 * at_once["ripple"]
    assert through["vout_avg"] < at_once["vout_avg"]


def test_with_supply_sets_one_line_or_refuses():
    header = '.lib "kit/cornerMOSlv.lib" mos_tt_mismatch\n.temp 27\n.param vdd=1.2\n'
    out = model.with_supply(header, 1.08)
    assert ".param vdd=1.08" in out and "mos_tt_mismatch" in out and ".temp 27" in out
    with pytest.raises(BenchError):
        model.with_supply(".temp 27\n", 1.08)


def test_model_run_refuses_a_parameter_iverilog_cannot_read(tmp_path):
    with pytest.raises(BenchError, match="iverilog did not take"):
        model.run_model(tmp_path, dict(PRODUCT, RSW=float("nan")), 1.2, 5e-6, 4)
