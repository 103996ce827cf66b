"""Tests of ransc/measure.py on waveforms with known answers.

The waveforms are tests/cases/*.txt, written by tests/cases/make_cases.py;
every expected value below is worked out from that script's numbers by
formula, not by the code under test.
"""

import filecmp
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ransc import measure as m
from ransc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def _load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mc = _load_generator()
LEVEL = mc.VDD / 2


def case(name):
    return m.read_wrdata(CASES / name)


# ---- reading -------------------------------------------------------------------

def test_read_names_lower_case_and_time_first():
    d = case("gates.txt")
    assert "time" in d
    assert "v(xdut.gb1_n)" in d            # written as V(XDUT.GB1_N)
    assert all(k == k.lower() for k in d)
    n = d["time"].size
    assert n > 100 and all(v.shape == (n,) for v in d.values())
    assert d["time"][0] == 0.0


def test_read_non_uniform_steps():
    for name in ("ripple.txt", "efficiency.txt", "gates.txt", "t90.txt", "settle.txt"):
        dt = np.diff(case(name)["time"])
        assert dt.min() > 0 and dt.max() > 1.5 * dt.min(), name


def test_read_values():
    d = case("efficiency.txt")
    assert np.all(d["v(in)"] == mc.EFF_VIN)
    assert np.all(d["i(vin)"] == -mc.EFF_IIN)     # the source delivers: negative


@pytest.mark.parametrize("name, words", [
    ("no_such_file.txt", "no such file"),
    ("bad_empty.txt", "empty"),
    ("bad_header_only.txt", "no data rows"),
    ("bad_columns.txt", "columns"),
    ("bad_number.txt", "not a number"),
    ("bad_nan.txt", "NaN"),
    ("bad_time.txt", "time does not increase"),
    ("bad_no_header.txt", "header must start with 'time'"),
    ("bad_no_singlescale.txt", "repeated vector name"),
])
def test_read_refuses(name, words):
    with pytest.raises(MeasureError, match=words):
        m.read_wrdata(CASES / name)


def test_read_refuses_a_directory_and_comment_only(tmp_path):
    with pytest.raises(MeasureError):
        m.read_wrdata(tmp_path)
    p = tmp_path / "c.txt"
    p.write_text("# only a comment\n\n")
    with pytest.raises(MeasureError, match="empty"):
        m.read_wrdata(p)


def test_read_refuses_binary(tmp_path):
    p = tmp_path / "b.txt"
    p.write_bytes(b"\x00\xff\xfe garbage\n\x01\x02")
    with pytest.raises(MeasureError):
        m.read_wrdata(p)


# ---- edges, frequency, ripple ---------------------------------------------------------

def test_edges_rising_and_falling():
    d = case("ripple.txt")
    n = mc.RIPPLE_NPER + 1
    want_up = mc.EDGE0 + mc.T_CLK * np.arange(n)
    up = m.edges(d["time"], d["v(phi)"], LEVEL)
    down = m.edges(d["time"], d["v(phi)"], LEVEL, rising=False)
    assert up == pytest.approx(want_up, abs=1e-12)
    assert down == pytest.approx(want_up[:-1] + 0.5 * mc.T_CLK, abs=1e-12)


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    x = np.array([0.0, 0.0, 1.0, 1.0])
    assert m.edges(t, x, 0.25) == pytest.approx([1.5])
    assert m.edges(t, x, 0.25, rising=False).size == 0


def test_frequency():
    d = case("ripple.txt")
    e = m.edges(d["time"], d["v(phi)"], LEVEL)
    assert m.frequency(e) == pytest.approx(1.0 / mc.T_CLK, rel=1e-9)
    assert m.frequency([0.0, 2e-6, 3e-6]) == pytest.approx(2 / 3e-6)   # 2 periods in 3 us
    with pytest.raises(MeasureError):
        m.frequency(e[:1])
    with pytest.raises(MeasureError):
        m.frequency(e[::-1])


def test_ripple_worst_period_late_and_early():
    d = case("ripple.txt")
    t = d["time"]
    e = m.edges(t, d["v(phi)"], LEVEL)
    assert e.size == mc.RIPPLE_NPER + 1
    assert m.ripple_pp(t, d["v(out_late)"], e) == pytest.approx(mc.RIPPLE_LATE[1], abs=1e-6)
    assert m.ripple_pp(t, d["v(out_early)"], e) == pytest.approx(mc.RIPPLE_EARLY[1], abs=1e-6)


def test_ripple_only_given_periods_count():
    d = case("ripple.txt")
    t = d["time"]
    e = m.edges(t, d["v(phi)"], LEVEL)
    k = mc.RIPPLE_LATE[0]
    # the spike before the first edge is in the record but in no period
    assert np.ptp(d["v(out_late)"]) > mc.RIPPLE_SPIKE
    assert m.ripple_pp(t, d["v(out_late)"], e[:k + 1]) == pytest.approx(mc.RIPPLE_NORMAL, abs=1e-6)
    assert m.ripple_pp(t, d["v(out_late)"], e[k:k + 2]) == pytest.approx(mc.RIPPLE_LATE[1], abs=1e-6)
    with pytest.raises(MeasureError):
        m.ripple_pp(t, d["v(out_late)"], [t[0] - 1e-6, e[0]])


# ---- means and efficiency ---------------------------------------------------------------

EFF_WINDOW = (2.05e-6, 7.95e-6)       # not on samples; midpoint 5 us


def test_mean_between_time_weighted():
    d = case("efficiency.txt")
    t0, t1 = EFF_WINDOW
    i0, i1 = mc.EFF_RAMP
    want = -(i0 + (i1 - i0) * 0.5 * (t0 + t1) / mc.EFF_T_END)     # linear: value at middle
    assert m.mean_between(d["time"], d["i(vin_ramp)"], t0, t1) == pytest.approx(want, rel=1e-6)


def test_mean_between_refuses_bad_windows():
    d = case("efficiency.txt")
    t = d["time"]
    for t0, t1 in ((2e-6, 2e-6), (3e-6, 2e-6), (-1e-6, 2e-6), (1e-6, 11e-6)):
        with pytest.raises(MeasureError):
            m.mean_between(t, d["v(in)"], t0, t1)


def test_efficiency_constant():
    d = case("efficiency.txt")
    want = 100.0 * (0.55 * 5e-6) / (1.2 * 3e-6)          # 76.3888...%
    got = m.efficiency(d["time"], d["v(in)"], -d["i(vin)"], d["v(out)"], d["i(vload)"],
                       *EFF_WINDOW)
    assert got == pytest.approx(want, rel=1e-9)


def test_efficiency_time_weighted_on_uneven_steps():
    d = case("efficiency.txt")
    want = 100.0 * (0.55 * 5e-6) / (1.2 * 3e-6)          # the ramp's mean input current is 3 uA
    got = m.efficiency(d["time"], d["v(in)"], -d["i(vin_ramp)"], d["v(out)"], d["i(vload)"],
                       *EFF_WINDOW)
    assert got == pytest.approx(want, rel=1e-6)
    # scalars stand for constants
    assert m.efficiency(d["time"], 1.2, 3e-6, 0.55, 5e-6, *EFF_WINDOW) == pytest.approx(want)


def test_efficiency_refuses_non_positive_input_power():
    d = case("efficiency.txt")
    with pytest.raises(MeasureError, match="not positive"):   # i(vin) not negated
        m.efficiency(d["time"], d["v(in)"], d["i(vin)"], d["v(out)"], d["i(vload)"],
                     *EFF_WINDOW)
    with pytest.raises(MeasureError):
        m.efficiency(d["time"], 1.2, 0.0, 0.55, 5e-6, *EFF_WINDOW)


# ---- t90 --------------------------------------------------------------------------------

def _dip_crossing():
    """Last upward crossing of 0.9*final by the deep dip, by bisection on the formula."""
    c, w = mc.T90_DIP
    lo, hi = c, c + w
    f = lambda x: mc.t90_dip(x, mc.T90_DIP_DEEP) - 0.9 * mc.T90_FINAL   # noqa: E731
    assert f(lo) < 0 < f(hi)
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) < 0 else (lo, mid)
    return lo


def test_t90_exponential():
    d = case("t90.txt")
    want = mc.T90_TAU * math.log(10.0)
    assert m.t90(d["time"], d["v(rise)"], mc.T90_START, mc.T90_FINAL) == pytest.approx(want, abs=1e-9)
    # counted from t_start
    assert m.t90(d["time"], d["v(rise)"], 0.0, mc.T90_FINAL) == pytest.approx(
        want + mc.T90_START, abs=1e-9)


def test_t90_takes_the_last_crossing_after_a_dip():
    d = case("t90.txt")
    want = _dip_crossing() - mc.T90_START
    got = m.t90(d["time"], d["v(dip)"], mc.T90_START, mc.T90_FINAL)
    assert got == pytest.approx(want, abs=1e-9)
    assert got > mc.T90_DIP[0] - mc.T90_START      # not the first crossing


def test_t90_dip_that_stays_above_does_not_count():
    d = case("t90.txt")
    want = mc.T90_TAU * math.log(10.0)
    assert m.t90(d["time"], d["v(shallow)"], mc.T90_START, mc.T90_FINAL) == pytest.approx(want, abs=1e-9)


def test_t90_refuses():
    d = case("t90.txt")
    t, y = d["time"], d["v(rise)"]
    with pytest.raises(MeasureError, match="never reaches"):
        m.t90(t, y, mc.T90_START, 0.7)                 # 0.63 V is never reached
    for final in (0.0, -0.6):
        with pytest.raises(MeasureError, match="positive"):
            m.t90(t, y, mc.T90_START, final)
    with pytest.raises(MeasureError):
        m.t90(t, y, 30e-6, mc.T90_FINAL)


# ---- non-overlap ------------------------------------------------------------------------

def _gap(d, a, ha, b, hb):
    return m.nonoverlap_gap(d["time"], d[a], LEVEL, ha, d[b], LEVEL, hb)


@pytest.mark.parametrize("pair", ["1", "2", "3"])
def test_nonoverlap_picks_the_shorter_edge(pair):
    d = case("gates.txt")
    a_on, a_off, b_on, b_off = mc.GATE_PAIRS[pair]
    a_to_b = b_on - a_off
    b_to_a = a_on + mc.T_CLK - b_off
    want = min(a_to_b, b_to_a)
    assert {"1": (30e-9, 45e-9), "2": (45e-9, 30e-9), "3": (-20e-9, 30e-9)}[pair] == \
        pytest.approx((a_to_b, b_to_a))
    a, b = f"v(xdut.ga{pair})", f"v(xdut.gb{pair})"
    assert _gap(d, a, True, b, True) == pytest.approx(want, abs=1e-12)
    assert _gap(d, b, True, a, True) == pytest.approx(want, abs=1e-12)


def test_nonoverlap_active_low_gate():
    d = case("gates.txt")
    assert _gap(d, "v(xdut.ga1)", True, "v(xdut.gb1_n)", False) == pytest.approx(30e-9, abs=1e-12)
    # the wrong polarity makes the switches overlap
    assert _gap(d, "v(xdut.ga1)", True, "v(xdut.gb1_n)", True) < 0


def test_switch_on_intervals():
    d = case("gates.txt")
    iv = m.switch_on(d["time"], d["v(xdut.gb1)"], LEVEL)
    _, _, b_on, b_off = mc.GATE_PAIRS["1"]
    want = [[0.0, b_off - mc.T_CLK]] + [
        [k * mc.T_CLK + b_on, k * mc.T_CLK + b_off] for k in range(mc.GATE_NPER)]
    assert iv == pytest.approx(np.array(want), abs=1e-12)
    iv_n = m.switch_on(d["time"], d["v(xdut.gb1_n)"], LEVEL, active_high=False)
    assert iv_n == pytest.approx(iv, abs=1e-12)


def test_nonoverlap_refuses_a_stuck_switch():
    d = case("gates.txt")
    with pytest.raises(MeasureError, match="never turns"):
        _gap(d, "v(xdut.ga1)", True, "v(stuck)", True)
    with pytest.raises(MeasureError, match="never turns"):
        _gap(d, "v(stuck)", False, "v(xdut.gb1)", True)


# ---- settling ---------------------------------------------------------------------------

def _settle_window_mean(a, b):
    """Mean of FINAL*(1-exp(-t/tau)) over [a, b]; the ripple has zero mean per period."""
    tau = mc.SETTLE_TAU
    return mc.SETTLE_FINAL * (1.0 - tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a))


def _settle_expected(n, tol):
    e = [mc.EDGE0 + k * mc.T_CLK for k in range(mc.SETTLE_NPER + 1)]
    for j in range(len(e) - 2 * n):
        wa = _settle_window_mean(e[j], e[j + n])
        wb = _settle_window_mean(e[j + n], e[j + 2 * n])
        if abs(wb - wa) <= tol * max(wa, wb):
            return j + n
    raise AssertionError("case never settles")


def test_settled_start_exponential():
    d = case("settle.txt")
    t = d["time"]
    e = m.edges(t, d["v(phi)"], LEVEL)
    assert e.size == mc.SETTLE_NPER + 1
    s = m.settled_start(t, d["v(settle)"], e)
    assert s == _settle_expected(5, 0.005) == 18
    assert m.settled_start(t, d["v(settle)"], e, n=5, tol=0.05) == _settle_expected(5, 0.05)
    assert m.settled_start(t, d["v(settle)"], e, n=3) == _settle_expected(3, 0.005)
    # the steady window really is steady
    mean = m.mean_between(t, d["v(settle)"], e[s], e[-1])
    assert mean == pytest.approx(mc.SETTLE_FINAL, rel=0.01)


def test_settled_start_never_settles():
    d = case("settle.txt")
    t = d["time"]
    e = m.edges(t, d["v(phi)"], LEVEL)
    with pytest.raises(MeasureError, match="never settled"):
        m.settled_start(t, d["v(ramp)"], e)


def test_settled_start_record_too_short():
    d = case("settle.txt")
    t = d["time"]
    e = m.edges(t, d["v(phi)"], LEVEL)
    with pytest.raises(MeasureError, match="never settled"):
        m.settled_start(t, d["v(settle)"], e[:10])     # 9 periods < 2 windows of 5


# ---- stress -----------------------------------------------------------------------------

def test_stress():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    vcb = np.array([0.10, -0.05, 0.20, 0.00])
    vct = np.array([1.00, 1.30, 1.25, 1.10])
    vin = np.array([1.2, 1.2, 1.15, 1.2])
    assert m.stress(t, vcb, vct, vin) == pytest.approx((-0.05, 0.10))
    assert m.stress(t, vcb, vct, 1.2) == pytest.approx((-0.05, 0.10))
    with pytest.raises(MeasureError):
        m.stress(t, vcb[:3], vct, 1.2)


# ---- the committed cases are the generator's output ---------------------------------------

def test_cases_match_generator(tmp_path):
    written = mc.main(str(tmp_path))
    committed = sorted(p.name for p in CASES.glob("*.txt"))
    assert sorted(written) == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
