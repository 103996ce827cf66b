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


def test_model_run_meets_the_exact_closed_form(tmp_path):
    cf, co, r, f, td, i, vin = 21.6e-12, 86e-12, 1.5e3, 1.0e6, 45e-9, 5e-6, 1.2
    p = dict(CFLY=cf, CRES=co - 10e-12, CLOAD=10e-12, CPT=0.0, CPB=0.0, RFSL=r, F0=f, FA=14.0, FV=0.0,
             TDEAD=td, IQ0=0.1e-6, IQV=0.0)
    got = model.run_model(tmp_path, p, vin, i, 4)
    cn, tp, t = co + 2 * cf, 0.5 / f - td, 1 / f
    v1 = vin / 2 - ((co - 2 * cf) * tp / cn + td) * i / (4 * cf)
    mean = (tp * (v1 - i * tp / (2 * cn)) + td * (v1 - i * tp / cn - i * td / (2 * co))) / (t / 2) - i * r
    assert got["vout_avg"] == pytest.approx(mean, abs=5e-6)
    assert got["iin_avg"] == pytest.approx(i / 2 + 0.1e-6, rel=1e-5)
    assert got["freq"] == pytest.approx(f, rel=1e-6)


def test_model_run_refuses_missing_parameters(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model.run_model(tmp_path, {"CFLY": 1e-12}, 1.2, 5e-6, 4)
