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


# reading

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


# edges, frequency, ripple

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


def test_ripple_ends_are_interpolated():
    # a straight rise sampled every us: the period ends at 0.5 and 2.5 us fall
    # between samples, so the peak-to-peak is 2 mV, not the 1 mV between samples
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-6
    y = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-3
    assert m.ripple_pp(t, y, [0.5e-6, 2.5e-6]) == pytest.approx(2e-3)
    assert m.ripple_pp(t, y, [0.5e-6, 1.5e-6, 2.5e-6]) == pytest.approx(1e-3)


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


# means and efficiency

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


def test_efficiency_is_the_mean_of_instantaneous_power():
    # input voltage and current high together in the first half of each period:
    # mean(v i) = (1.3 x 4 + 1.1 x 2) / 2 = 3.7 uW, against 1.2 V x 3 uA = 3.6 uW
    t = np.arange(0, 4001) * 1e-9
    high = (t % 1e-6) < 0.5e-6
    vin, iin = np.where(high, 1.3, 1.1), np.where(high, 4e-6, 2e-6)
    got = m.efficiency(t, vin, iin, 0.6, 5e-6, 0.0, 4e-6)
    assert got == pytest.approx(100 * 3e-6 / 3.7e-6, rel=2e-3)
    assert abs(got - 100 * 3e-6 / 3.6e-6) > 2.0


def test_efficiency_refuses_non_positive_input_power():
    d = case("efficiency.txt")
    with pytest.raises(MeasureError, match="not positive"):   # i(vin) not negated
        m.efficiency(d["time"], d["v(in)"], d["i(vin)"], d["v(out)"], d["i(vload)"],
                     *EFF_WINDOW)
    with pytest.raises(MeasureError):
        m.efficiency(d["time"], 1.2, 0.0, 0.55, 5e-6, *EFF_WINDOW)


# t90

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


def test_t90_refuses_a_record_that_starts_settled():
    d = case("t90.txt")
    t = d["time"]
    with pytest.raises(MeasureError, match="no start-up"):
        m.t90(t, np.full(t.shape, mc.T90_FINAL), mc.T90_START, mc.T90_FINAL)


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


# settling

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


def _relax_expected(n, tol):
    p = [mc.T_CLK * (1.0 + mc.RELAX_A * math.exp(-k / mc.RELAX_K)) for k in range(mc.RELAX_NPER)]
    mean = [sum(p[j:j + n]) / n for j in range(len(p) - n + 1)]
    agree = [abs(mean[j + n] - mean[j]) <= tol * max(mean[j], mean[j + n]) for j in range(len(mean) - n)]
    j = max(i for i, ok in enumerate(agree) if not ok) + 1
    return j + n


def test_settled_period_start_relaxing_period():
    d = case("clock_relax.txt")
    t = d["time"]
    e = m.edges(t, d["v(ck)"], LEVEL)
    assert e.size == mc.RELAX_NPER + 1
    assert np.allclose(e, mc.relax_rises(), rtol=0, atol=1e-12)
    s = m.settled_period_start(e)
    assert s == _relax_expected(3, 0.002) == 35
    assert m.settled_period_start(e, n=5, tol=0.01) == _relax_expected(5, 0.01)
    f_end = 1.0 / (mc.T_CLK * (1.0 + mc.RELAX_A * math.exp(-(mc.RELAX_NPER - 1) / mc.RELAX_K)))
    assert m.frequency(e[s:]) == pytest.approx(f_end, rel=0.003)
    # the phase's mean level follows the duty: it calls the clock settled at once, 2.7% slow
    old = m.settled_start(t, d["v(ck)"], e, n=3, tol=0.02)
    assert old == 3
    assert m.frequency(e[old:]) < 0.98 * f_end


def test_settled_period_start_for_good():
    # flat for 12 periods, then 5% longer: the flat spot before the step is not settled
    e = np.concatenate(([0.0], np.cumsum([1e-6] * 12 + [1.05e-6] * 20)))
    assert m.settled_period_start(e) == 15
    assert m.settled_period_start(e[:13]) == 3        # the flat part alone
    # a step the other way round
    e = np.concatenate(([0.0], np.cumsum([1.05e-6] * 12 + [1e-6] * 20)))
    assert m.settled_period_start(e) == 15


def test_settled_period_start_never_settles():
    e = np.array(mc.relax_rises()[:21])         # 20 periods, still relaxing by 2% a window
    with pytest.raises(MeasureError, match="never settled"):
        m.settled_period_start(e)
    with pytest.raises(MeasureError, match="never settled"):
        m.settled_period_start(e[:6])              # 5 periods < 2 windows of 3
    with pytest.raises(MeasureError):
        m.settled_period_start(e[::-1])            # edges out of order


# stress

def test_stress():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    vcb = np.array([0.10, -0.05, 0.20, 0.00])
    vct = np.array([1.00, 1.30, 1.25, 1.10])
    vin = np.array([1.2, 1.2, 1.15, 1.2])
    assert m.stress(t, vcb, vct, vin) == pytest.approx((-0.05, 0.10))
    assert m.stress(t, vcb, vct, 1.2) == pytest.approx((-0.05, 0.10))
    with pytest.raises(MeasureError):
        m.stress(t, vcb[:3], vct, 1.2)


def test_stress_follows_the_input_as_it_ramps():
    # CT at 0.5 V while the input is still at 0.3 V is 0.2 V over it, although it
    # stays far below the final input
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    vin = np.array([0.0, 0.3, 0.9, 1.2])
    vct = np.array([0.0, 0.5, 0.6, 0.6])
    assert m.stress(t, np.zeros(4), vct, vin) == pytest.approx((0.0, 0.2))


# clock figures at the switch gates

def _clock(name):
    d = case(name)
    periods = m.edges(d["time"], d["v(g1)"], mc.VDD / 2)
    return m.clock_figures(d["time"], d, "", mc.VDD, mc.CLK_VOUT, periods), d, periods


@pytest.mark.parametrize("name", sorted(mc.CLOCK_CASES))
def test_clock_figures_known_answers(name):
    want = mc.CLOCK_CASES[name]
    f, _, _ = _clock(name)
    assert f["freq"] == pytest.approx(1 / mc.T_CLK, rel=1e-9)
    assert f["dead_time"] == pytest.approx(want["dead_ns"] * 1e-9, abs=1e-12)
    h1, h2 = (x * 1e-9 for x in want["high_ns"])
    assert f["duty"] == pytest.approx(h1 / mc.T_CLK, abs=1e-9)
    assert f["balance"] == pytest.approx(abs(h1 - h2) / mc.T_CLK, abs=1e-9)


def test_clock_worst_gap_is_found_in_either_branch_and_direction():
    # clock_a: branch B, a parallel switch off -> a series switch on;
    # clock_b: branch A, a series switch off -> a parallel switch on
    a, b = _clock("clock_a.txt")[0]["dead_time"], _clock("clock_b.txt")[0]["dead_time"]
    assert a != b and min(a, b) == pytest.approx(30e-9, abs=1e-12)


def test_clock_dead_time_takes_the_vout_to_vin_nets_at_their_own_half_swing():
    f, d, periods = _clock("clock_a.txt")
    # judged at VIN/2, g1h's slow fall would end 25 ns later: a dead time of 8 ns
    wrong = m.clock_figures(d["time"], d, "", mc.VDD, 0.0, periods)
    assert f["dead_time"] == pytest.approx(33e-9, abs=1e-12)
    assert wrong["dead_time"] == pytest.approx(8e-9, abs=1e-12)


def test_clock_dead_time_refuses_a_swapped_polarity():
    _, d, periods = _clock("clock_a.txt")
    swapped = dict(d)
    swapped["v(g1b)"] = mc.VDD - d["v(g1b)"]
    assert m.clock_figures(d["time"], swapped, "", mc.VDD, mc.CLK_VOUT, periods)["dead_time"] < 0


def test_clock_figures_refuse_a_missing_gate_and_a_stuck_phase():
    _, d, periods = _clock("clock_b.txt")
    gone = {k: v for k, v in d.items() if k != "v(g2h)"}
    with pytest.raises(MeasureError, match="g2h"):
        m.clock_figures(d["time"], gone, "", mc.VDD, mc.CLK_VOUT, periods)
    stuck = dict(d, **{"v(g2)": np.zeros(d["time"].shape)})
    with pytest.raises(MeasureError):
        m.clock_figures(d["time"], stuck, "", mc.VDD, mc.CLK_VOUT, periods)


# phase overlap from the input ramp on

def _ramp_crossing(t_mid, a, b, level):
    """Where a 2 ns ramp from a to b centred on t_mid crosses a constant level."""
    return t_mid - mc.OVL_EDGE / 2 + (level - a) / (b - a) * mc.OVL_EDGE


def test_phase_overlap_known_answer():
    d = case("overlap.txt")
    us = 1e-6
    # g1 and g2 both high until 5.5 us, counted from VIN = 0.4 V (at 5/3 us)
    first = 5.5 * us - 0.4 / mc.VDD * mc.OVL_RAMP
    # S3A (g2h, judged at (1.2 + 0.6) / 2 = 0.9 V once VOUT has settled) with S1A (g1b low)
    second = _ramp_crossing(12.3 * us, mc.VDD, 0.0, 0.9) - 12.2 * us
    # S4B (g1) with S1B (g2b low): both full swing, 100 ns
    third = 0.1 * us
    got = m.phase_overlap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"])
    assert got == pytest.approx(first + second + third, abs=1e-12)


def test_phase_overlap_counts_from_the_given_input_level():
    d = case("overlap.txt")
    late = m.phase_overlap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"], vin_from=0.8)
    early = m.phase_overlap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"])
    assert early - late == pytest.approx(0.4 / mc.VDD * mc.OVL_RAMP, abs=1e-12)
    with pytest.raises(MeasureError, match="never reaches"):
        m.phase_overlap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"], vin_from=1.3)


def test_phase_overlap_is_zero_for_exclusive_phases():
    d = case("clock_a.txt")
    assert m.phase_overlap(d["time"], d, "", d["v(vin)"], d["v(vo)"]) == 0.0


def test_a_keeper_counts_as_its_branchs_series_switch():
    """The top plates' keepers (kg low) overlap a branch's parallel phase as its S1 would."""
    d = case("clock_a.txt")
    vin, vo = d["v(vin)"], d["v(vo)"]
    off = {**d, "v(xhold.kg)": vin}
    assert m.phase_overlap(d["time"], off, "", vin, vo, keepers=True) == 0.0
    held = {**d, "v(xhold.kg)": 0.0 * vin}
    s1_on = {**d, "v(g1b)": 0.0 * vin, "v(g2b)": 0.0 * vin}
    want = m.phase_overlap(d["time"], s1_on, "", vin, vo)
    assert want > 0.0
    assert m.phase_overlap(d["time"], held, "", vin, vo, keepers=True) == pytest.approx(want, abs=1e-15)
    assert m.phase_overlap(d["time"], held, "", vin, vo) == 0.0           # not asked: the keepers are not read
    with pytest.raises(MeasureError, match="no gate vector"):
        m.phase_overlap(d["time"], d, "", vin, vo, keepers=True)


# input charge per phase

def test_phase_charge_ratio_known_answer_in_both_orders():
    t = np.arange(0, 5001) * 1e-9
    x = t % 1e-6
    iin = np.where(x < 0.6e-6, 3e-6, 2e-6)           # phase 1 from 0 to 0.6 us in each period
    p1, p2 = np.arange(5) * 1e-6, np.arange(5) * 1e-6 + 0.6e-6
    want = (3 * 0.6) / (2 * 0.4)
    assert m.phase_charge_ratio(t, iin, p1, p2) == pytest.approx(want, rel=1e-3)
    iin2 = np.where(x < 0.6e-6, 2e-6, 3e-6)
    assert m.phase_charge_ratio(t, iin2, p1, p2) == pytest.approx((2 * 0.6) / (3 * 0.4), rel=1e-3)


def test_phase_charge_ratio_refuses():
    t = np.arange(0, 5001) * 1e-9
    p1 = np.arange(5) * 1e-6
    with pytest.raises(MeasureError, match="alternate"):
        m.phase_charge_ratio(t, np.full(t.shape, 3e-6), p1, p1[:2] + 0.5e-6)
    with pytest.raises(MeasureError, match="negated"):
        m.phase_charge_ratio(t, np.full(t.shape, -3e-6), p1, p1[:4] + 0.5e-6)


# the committed cases are the generator's output

def test_cases_match_generator(tmp_path):
    written = mc.main(str(tmp_path))
    committed = sorted(p.name for p in CASES.glob("*.txt"))
    assert sorted(written) == committed
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


def test_a_last_point_written_twice_is_read_once(tmp_path):
    """ngspice can end a run with its last row twice, every value alike (seen on a
    clock-bench sample); a repeated time with other values still fails."""
    path = tmp_path / "twice.txt"
    path.write_text(" time  v(a)\n 0.0  0.0\n 1e-9  0.5\n 1e-9  0.5\n")
    w = m.read_wrdata(path)
    assert list(w["time"]) == [0.0, 1e-9]
    path.write_text(" time  v(a)\n 0.0  0.0\n 1e-9  0.5\n 1e-9  0.6\n")
    with pytest.raises(MeasureError, match="time does not increase"):
        m.read_wrdata(path)


# where a node that swings 0..VIN turns as the input moves

def _half_swing_step(vin, k):
    """The input where a node that is vin at sample k and 0 at k + 1 (or the reverse)
    crosses vin/2, both linear between the samples: node - vin/2 goes from vin[k]/2 to
    -vin[k+1]/2, so it is zero a fraction vin[k] / (vin[k] + vin[k+1]) of the way."""
    f = vin[k] / (vin[k] + vin[k + 1])
    return vin[k] + f * (vin[k + 1] - vin[k])


def test_input_at_half_swing_known_answer():
    t = np.arange(1001) * 10e-9
    vin = np.interp(t, [0, 2e-6, 6e-6, 10e-6], [1.2, 1.2, 0.2, 1.2])     # down 0.25 V/us, back up
    low = (np.arange(1001) >= 301) & (np.arange(1001) < 900)             # node low from sample 301 to 899
    node = np.where(low, 0.0, vin)
    got = m.input_at_half_swing(t, node, vin, 2e-6, 6e-6, rising=False)
    assert got == pytest.approx(_half_swing_step(vin, 300), abs=1e-12)
    assert 0.94 < got < 0.95
    got = m.input_at_half_swing(t, node, vin, 6e-6, 10e-6, rising=True)
    f = (vin[899] / 2) / (vin[900] / 2 + vin[899] / 2)      # node - vin/2 from -vin[899]/2 to vin[900]/2
    assert got == pytest.approx(vin[899] + f * (vin[900] - vin[899]), abs=1e-12)
    assert 0.94 < got < 0.95


def test_input_at_half_swing_takes_the_first_crossing_in_the_window():
    t = np.linspace(0.0, 4e-6, 401)
    vin = np.full(t.shape, 1.0) - 0.1e6 * t                                # 1.0 V falling 0.1 V/us
    node = np.where((t >= 1e-6) & (t < 2e-6) | (t >= 3e-6), 0.0, vin)     # falls at 1 and again at 3 us
    assert m.input_at_half_swing(t, node, vin, 0.0, 4e-6, rising=False) == pytest.approx(0.9, abs=1e-3)
    assert m.input_at_half_swing(t, node, vin, 2.5e-6, 4e-6, rising=False) == pytest.approx(0.7, abs=1e-3)


def test_input_at_half_swing_refuses():
    t = np.linspace(0.0, 4e-6, 401)
    vin = np.full(t.shape, 1.0)
    with pytest.raises(MeasureError, match="never rises"):
        m.input_at_half_swing(t, vin.copy(), vin, 0.0, 4e-6, rising=True)
    with pytest.raises(MeasureError, match="outside the record"):
        m.input_at_half_swing(t, vin.copy(), vin, 0.0, 5e-6)
    with pytest.raises(MeasureError, match="NaN"):
        m.input_at_half_swing(t, np.full(t.shape, np.nan), vin, 0.0, 4e-6)


# the shortest dead time through a record whose input moves, or minus the overlap

def test_phase_gap_is_the_shortest_dead_time_while_the_input_moves():
    d = case("fall.txt")
    # phase 1 falls through half swing 0.5 us after its rise, phase 2 rises 50 ns later and
    # falls 50 ns before the next phase-1 rise; every gate swings 0..VIN (GH nets VOUT..VIN),
    # so the crossings keep their times as the input falls and comes back
    gap = m.phase_gap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"])
    assert gap == pytest.approx(50e-9, abs=1e-12)


def test_phase_gap_is_minus_the_total_overlap():
    d = case("overlap.txt")
    total = m.phase_overlap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"])
    assert total > 0
    assert m.phase_gap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"]) == -total


def test_phase_gap_refuses_a_switch_that_never_turns_on():
    d = case("fall.txt")
    d["v(xdut.g2)"] = np.zeros_like(d["time"])
    with pytest.raises(MeasureError, match="never turns on"):
        m.phase_gap(d["time"], d, "xdut.", d["v(vin)"], d["v(vout)"])
