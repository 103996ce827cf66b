"""Figures of the RANSC benches from ngspice transient waveforms.

The input is the text that ngspice writes with

    set wr_singlescale
    set wr_vecnames
    option numdgt=12
    wrdata FILE v(a) v(b) i(vin)

i.e. one header line of vector names (the first is ``time``) and then rows
of whitespace-separated numbers.  The time step is not uniform, so every
mean here is time-weighted (trapezoid) and every event time is a linear
interpolation between the two samples around it.  A source current
``i(vsrc)`` is negative while the source delivers current; the caller flips
the sign before calling :func:`efficiency`.

Units are SI throughout: seconds, volts, amperes, hertz; efficiency in %.

Every failure raises :class:`MeasureError`: a missing, empty or garbled
file, a record too short for the asked window, a waveform that never
settles, never crosses or never switches.  Nothing returns a silent zero.
"""

import math
import os

import numpy as np

__all__ = [
    "MeasureError",
    "read_wrdata",
    "edges",
    "mean_between",
    "settled_start",
    "settled_period_start",
    "ripple_pp",
    "frequency",
    "efficiency",
    "t90",
    "switch_on",
    "nonoverlap",
    "nonoverlap_gap",
    "stress",
    "GATES",
    "BRANCHES",
    "gate_drive",
    "dead_time",
    "phase_overlap",
    "phase_gap",
    "input_at_half_swing",
    "phase_charge_ratio",
    "clock_figures",
]


class MeasureError(Exception):
    """A measurement could not be made; the message says why."""


# Reading


def read_wrdata(path):
    """Read an ngspice ``wrdata`` file written with wr_singlescale and
    wr_vecnames.  Returns ``{name: array}`` with lower-case names; the
    first column must be ``time`` and rise strictly.

    Lines starting with ``#`` before the header are skipped (ngspice never
    writes them; the project's generated test waveforms carry their origin
    there).  Anything else that is not a full row of finite numbers fails.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "r", encoding="ascii") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from e

    k = 0
    while k < len(lines) and (not lines[k].strip() or lines[k].lstrip().startswith("#")):
        k += 1
    if k == len(lines):
        raise MeasureError(f"{path}: empty file (no header line)")
    names = [n.lower() for n in lines[k].split()]
    if names[0] != "time":
        raise MeasureError(
            f"{path}:{k + 1}: header must start with 'time' (set wr_vecnames and "
            f"wr_singlescale), got {lines[k].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{k + 1}: repeated vector name in header "
                           "(set wr_singlescale)")

    rows = []
    for lineno, line in enumerate(lines[k + 1:], start=k + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} columns, "
                               f"header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError as e:
            raise MeasureError(f"{path}:{lineno}: not a number: {e}") from e
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{lineno}: NaN or infinite value")
        if rows and row == rows[-1]:
            continue   # ngspice may write its last point twice, every value alike: no new data
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    data = np.array(rows, dtype=float)
    t = data[:, 0]
    bad = np.nonzero(np.diff(t) <= 0.0)[0]
    if bad.size:
        raise MeasureError(f"{path}: time does not increase after t={t[bad[0]]:.7e}")
    return {n: data[:, i].copy() for i, n in enumerate(names)}


# Checks shared by the measurements


def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least 2 samples")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinity")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time must increase strictly")
    return t


def _wave(t, y, name="waveform"):
    """y as a float array the length of t; a scalar is held constant."""
    y = np.asarray(y, dtype=float)
    if y.ndim == 0:
        y = np.full(t.shape, float(y))
    if y.shape != t.shape:
        raise MeasureError(f"{name} has {y.shape} samples, time has {t.shape}")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return y


def _periods(period_edges, t=None):
    e = np.asarray(period_edges, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise MeasureError("need at least two period edges (one whole period)")
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0.0):
        raise MeasureError("period edges must be finite and increase strictly")
    if t is not None and (e[0] < t[0] or e[-1] > t[-1]):
        raise MeasureError("period edges lie outside the record")
    return e


def _slice(t, y, t0, t1):
    """Samples of y on [t0, t1], the ends interpolated."""
    i0 = np.searchsorted(t, t0, side="right")
    i1 = np.searchsorted(t, t1, side="left")
    ts = np.concatenate(([t0], t[i0:i1], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[i0:i1], [np.interp(t1, t, y)]))
    return ts, ys


# Measurements


def edges(t, x, level, rising=True):
    """Times (s) at which x crosses ``level``, linearly interpolated.

    A sample counts as high when x >= level, so a rising edge lies between
    samples i, i+1 with x[i] < level <= x[i+1] and a falling edge where
    x[i] >= level > x[i+1]; rising and falling edges alternate.
    No hysteresis: give a clean (gate or clock) signal.
    """
    t = _time(t)
    x = _wave(t, x, "signal")
    hi = x >= level
    if rising:
        i = np.nonzero(~hi[:-1] & hi[1:])[0]
    else:
        i = np.nonzero(hi[:-1] & ~hi[1:])[0]
    frac = (level - x[i]) / (x[i + 1] - x[i])
    return t[i] + frac * (t[i + 1] - t[i])


def mean_between(t, y, t0, t1):
    """Time-weighted (trapezoid) mean of y over [t0, t1] (units of y)."""
    t = _time(t)
    y = _wave(t, y)
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"empty or bad window [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.4e}, {t1:.4e}] s is outside the record "
                           f"[{t[0]:.4e}, {t[-1]:.4e}] s")
    ts, ys = _slice(t, y, t0, t1)
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (t1 - t0))


def _two_windows(e, n, tol):
    """Whole periods between the edges e, at least the 2 n that two n-period windows need."""
    if n < 1 or not tol > 0:
        raise MeasureError(f"need n >= 1 and tol > 0, got n={n}, tol={tol}")
    nper = e.size - 1
    if nper < 2 * n:
        raise MeasureError(f"never settled: record has {nper} whole periods, "
                           f"needs at least {2 * n} to compare two windows")
    return nper


def settled_start(t, y, period_edges, n=5, tol=0.005):
    """Index s into ``period_edges`` where the steady-state window starts.

    Window W(j) is the n whole periods
    period_edges[j] .. period_edges[j+n]; m(j) its time-weighted mean of y.
    The first j (from 0) with

        |m(j+n) - m(j)| <= tol * max(|m(j)|, |m(j+n)|)

    i.e. two back-to-back n-period windows whose means differ by at most
    tol (relative), is the first stable pair.  The function returns
    s = j + n: the start of the second window of that pair.  Measure on the
    whole periods period_edges[s:] (at least n of them by construction).

    Raises MeasureError ("never settled") if no such pair fits in the record.
    """
    t = _time(t)
    y = _wave(t, y)
    e = _periods(period_edges, t)
    nper = _two_windows(e, n, tol)
    # Running trapezoid integral of y at every sample, then at every period
    # edge (a linear segment integrates to a quadratic); a window mean is
    # then a difference of two values.
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    k = np.clip(np.searchsorted(t, e, side="right") - 1, 0, t.size - 2)
    h = t[k + 1] - t[k]
    d = e - t[k]
    area = cum[k] + y[k] * d + 0.5 * (y[k + 1] - y[k]) / h * d * d
    w = (area[n:] - area[:-n]) / (e[n:] - e[:-n])      # m(j), j = 0 .. nper-n
    a, b = w[:-n], w[n:]                                 # m(j), m(j+n)
    ok = np.abs(b - a) <= tol * np.maximum(np.abs(a), np.abs(b))
    hit = np.nonzero(ok)[0]
    if hit.size == 0:
        raise MeasureError(f"never settled: no two successive {n}-period windows "
                           f"agree within {tol * 100:g}% in {nper} periods")
    return int(hit[0] + n)


def settled_period_start(period_edges, n=3, tol=0.002):
    """Index s into ``period_edges`` from which the period has settled for good.

    A clock's period, not a phase's mean level, says
    whether it has settled: the mean level follows the duty, which may hold
    still while the period is still relaxing.  P(j) is the mean period of the
    n whole periods period_edges[j] .. period_edges[j+n].  The first j from
    which every pair of back-to-back windows agrees,

        |P(i+n) - P(i)| <= tol * max(P(i), P(i+n))   for every i >= j,

    gives s = j + n, the start of the second window of that first pair.
    Measure on period_edges[s:] (at least n whole periods by construction).

    Raises MeasureError ("never settled") if the last pair in the record
    still disagrees, or if the record is too short for one pair.
    """
    e = _periods(period_edges)
    nper = _two_windows(e, n, tol)
    p = (e[n:] - e[:-n]) / n                             # P(j), j = 0 .. nper-n
    a, b = p[:-n], p[n:]                                 # P(j), P(j+n)
    bad = np.nonzero(np.abs(b - a) > tol * np.maximum(a, b))[0]
    j = int(bad[-1]) + 1 if bad.size else 0
    if j >= a.size:
        raise MeasureError(f"never settled: the mean period of the last {n}-period windows "
                           f"moves by {abs(b[-1] - a[-1]) / max(a[-1], b[-1]) * 100:.3g}% "
                           f"(limit {tol * 100:g}%) at the end of {nper} periods")
    return j + n


def ripple_pp(t, y, period_edges):
    """Worst peak-to-peak of y (V) in any single whole period between the
    given period edges (the values at the period boundaries interpolated)."""
    t = _time(t)
    y = _wave(t, y)
    e = _periods(period_edges, t)
    worst = 0.0
    for t0, t1 in zip(e[:-1], e[1:]):
        _, ys = _slice(t, y, t0, t1)
        worst = max(worst, float(ys.max() - ys.min()))
    return worst


def frequency(period_edges):
    """Mean frequency (Hz) over the whole periods between the edges."""
    e = _periods(period_edges)
    return float((e.size - 1) / (e[-1] - e[0]))


def efficiency(t, vin, iin, vout, iload, t0, t1):
    """Power efficiency (%) = 100 * mean(vout*iload) / mean(vin*iin) over
    [t0, t1], time-weighted.  iin is the current taken from the input,
    positive (negate ngspice's i(vin)); a scalar stands for a constant."""
    t = _time(t)
    pin = mean_between(t, _wave(t, vin, "vin") * _wave(t, iin, "iin"), t0, t1)
    pout = mean_between(t, _wave(t, vout, "vout") * _wave(t, iload, "iload"), t0, t1)
    if not pin > 0.0:
        raise MeasureError(f"input power {pin:.4e} W is not positive "
                           "(was the source current negated?)")
    return 100.0 * pout / pin


def t90(t, y, t_start, final):
    """Time (s) from t_start until y reaches 0.9*final for good: the last
    upward crossing of 0.9*final after t_start.  Raises if final <= 0, if y
    ends below it, or if y is already at or above it from t_start on (a
    record that starts settled has no start-up to time)."""
    t = _time(t)
    y = _wave(t, y)
    if not final > 0.0:
        raise MeasureError(f"final value {final} must be positive")
    if not (t[0] <= t_start < t[-1]):
        raise MeasureError(f"t_start {t_start} is outside the record")
    level = 0.9 * final
    ts, ys = _slice(t, y, t_start, t[-1])
    below = np.nonzero(ys < level)[0]
    if below.size == 0:
        raise MeasureError(f"already at or above 90% of {final:g} from t_start on: "
                           "no start-up to time")
    i = below[-1]
    if i == ys.size - 1:
        raise MeasureError(f"never reaches 90% of {final:g} for good "
                           f"(ends at {ys[-1]:.4g})")
    tc = ts[i] + (level - ys[i]) / (ys[i + 1] - ys[i]) * (ts[i + 1] - ts[i])
    return float(tc - t_start)


def switch_on(t, v, level, active_high=True):
    """On-intervals of a switch from its gate voltage, shape (k, 2) in s.

    The switch is on while v >= level (active_high) or v < level (active
    low, e.g. a PMOS gate); the ends are interpolated crossing times.  An
    interval that is already on at t[0] starts at t[0]; one still on at
    t[-1] ends at t[-1]."""
    t = _time(t)
    v = _wave(t, v, "gate")
    up = edges(t, v, level, rising=True)
    down = edges(t, v, level, rising=False)
    on_t, off_t = (up, down) if active_high else (down, up)
    on0 = (v[0] >= level) == bool(active_high)
    starts = np.concatenate(([t[0]], on_t)) if on0 else on_t
    ends = off_t
    if starts.size == ends.size + 1:
        ends = np.concatenate((ends, [t[-1]]))
    if starts.size != ends.size:            # cannot happen: edges alternate
        raise MeasureError("switch edges do not alternate")
    return np.column_stack((starts, ends)).reshape(-1, 2)


def nonoverlap(t, on_a, on_b):
    """Shortest dead time (s) between the on-intervals of two switches, as
    given by :func:`switch_on` on the same record t.

    If the switches are ever on together, the result is minus the longest
    such overlap.  Otherwise it is the least of all gaps from one switch
    turning off to the other's next turn-on, taken over both edges (a off
    -> b on and b off -> a on).  Interval ends at t[0] or t[-1] are the
    record's ends, not switching events.  Raises if a switch never turns on
    or off, or if either edge never occurs."""
    t = _time(t)
    first, last = t[0], t[-1]
    iv = []
    for name, on in (("a", on_a), ("b", on_b)):
        on = np.asarray(on, dtype=float)
        if on.ndim != 2 or on.shape[1] != 2:
            raise MeasureError(f"switch {name}: expected (k, 2) on-intervals "
                               "from switch_on()")
        turn_on = on[:, 0][on[:, 0] > first]
        turn_off = on[:, 1][on[:, 1] < last]
        if turn_on.size == 0 or turn_off.size == 0:
            raise MeasureError(f"switch {name} never turns "
                               f"{'on' if turn_on.size == 0 else 'off'} in the record")
        iv.append((on, turn_on, turn_off))
    (ia, on_ta, off_ta), (ib, on_tb, off_tb) = iv

    ov = (np.minimum(ia[:, None, 1], ib[None, :, 1])
          - np.maximum(ia[:, None, 0], ib[None, :, 0]))
    if np.any(ov > 0.0):
        return -float(ov.max())

    gaps = []
    for off_t, on_t, what in ((off_ta, on_tb, "a off -> b on"),
                              (off_tb, on_ta, "b off -> a on")):
        j = np.searchsorted(on_t, off_t, side="left")
        keep = j < on_t.size
        if not np.any(keep):
            raise MeasureError(f"edge {what} never occurs in the record")
        gaps.append(float(np.min(on_t[j[keep]] - off_t[keep])))
    return min(gaps)


def nonoverlap_gap(t, va, level_a, active_high_a, vb, level_b, active_high_b):
    """Shortest dead time (s) between two switches from their gate voltages;
    negative for an overlap.  See :func:`switch_on` and :func:`nonoverlap`."""
    return nonoverlap(t, switch_on(t, va, level_a, active_high_a),
                      switch_on(t, vb, level_b, active_high_b))


def stress(t, vcb, vct, vin):
    """Flying-capacitor terminal stress over the record: returns
    (min of vcb, max of vct - vin) in V.  vin may be a scalar."""
    t = _time(t)
    vcb = _wave(t, vcb, "vcb")
    d = _wave(t, vct, "vct") - _wave(t, vin, "vin")
    return float(vcb.min()), float(d.max())


# The power core's switches and their gate nets

# switch: (gate net, on when the gate is high, swing).  A full-swing net runs
# 0..VIN and is past half swing at VIN/2; an "h" net runs VOUT..VIN (S3, whose
# terminals never fall below VOUT) and is past half swing at (VIN + VOUT)/2.
GATES = {
    "s1a": ("g1b", False, "full"), "s2a": ("g1", True, "full"),
    "s3a": ("g2h", True, "h"), "s4a": ("g2", True, "full"),
    "s1b": ("g2b", False, "full"), "s2b": ("g2", True, "full"),
    "s3b": ("g1h", True, "h"), "s4b": ("g1", True, "full"),
}
# branch: (its series-phase switches, its parallel-phase switches)
BRANCHES = {"a": (("s1a", "s2a"), ("s3a", "s4a")), "b": (("s1b", "s2b"), ("s3b", "s4b"))}
# The top plates' keepers (ransc_hold): one PMOS from each branch's CT to VIN, both on the net kg,
# which falls while the lockout holds. Each is a series-phase switch of its branch, so a record that
# saves kg has them counted where the phases' overlap is (keepers=True).
KEEPERS = {"ka": ("xhold.kg", False, "full"), "kb": ("xhold.kg", False, "full")}
KEEPER_OF = {"a": "ka", "b": "kb"}


def _switches(keepers):
    """(gates, branches) of the power core, with the keepers as series-phase switches when asked."""
    if not keepers:
        return GATES, BRANCHES
    return ({**GATES, **KEEPERS},
            {b: ((*series, KEEPER_OF[b]), parallel) for b, (series, parallel) in BRANCHES.items()})


def _gate(w, prefix, net):
    name = f"v({prefix}{net})"
    if name not in w:
        raise MeasureError(f"the record has no gate vector {name}")
    return w[name]


def gate_drive(t, w, prefix, vin, vout, keepers=False):
    """How far each switch is driven past half swing (V), positive while on:
    {switch: array}.  vin and vout are arrays (levels that move, as in a
    start-up) or scalars.  With keepers, the top plates' keepers too."""
    t = _time(t)
    vin, vout = _wave(t, vin, "vin"), _wave(t, vout, "vout")
    drive = {}
    for switch, (net, active_high, swing) in _switches(keepers)[0].items():
        v = _wave(t, _gate(w, prefix, net), net)
        level = vin / 2 if swing == "full" else (vin + vout) / 2
        drive[switch] = v - level if active_high else level - v
    return drive


def dead_time(t, w, prefix, vin, vout):
    """Shortest dead time (s) between a series-phase and a parallel-phase switch
    of one branch, at half swing, over both edges; negative for an overlap.
    vin and vout are the steady levels (scalars)."""
    t = _time(t)
    on = {}
    for switch, (net, active_high, swing) in GATES.items():
        level = vin / 2 if swing == "full" else (vin + vout) / 2
        on[switch] = switch_on(t, _gate(w, prefix, net), level, active_high)
    return min(nonoverlap(t, on[a], on[b])
               for series, parallel in BRANCHES.values() for a in series for b in parallel)


def phase_overlap(t, w, prefix, vin, vout, vin_from=0.4, keepers=False):
    """Total time (s), once vin first reaches vin_from, in which a series-phase
    and a parallel-phase switch of one branch are both driven past half swing
    (levels follow vin and vout as they ramp).  The signals are taken as linear
    between samples, and every zero crossing of a drive is a breakpoint, so the
    sum is exact for the piecewise-linear record.  With keepers, each branch's top-plate
    keeper counts as one of its series-phase switches."""
    t = _time(t)
    vin = _wave(t, vin, "vin")
    drive = gate_drive(t, w, prefix, vin, vout, keepers)
    start = edges(t, vin, vin_from, rising=True)
    if vin[0] >= vin_from:
        start = np.concatenate(([t[0]], start))
    if start.size == 0:
        raise MeasureError(f"the input never reaches {vin_from} V")
    cuts = [t, start[:1]]
    for d in drive.values():
        cuts += [edges(t, d, 0.0, rising=True), edges(t, d, 0.0, rising=False)]
    grid = np.unique(np.concatenate(cuts))
    grid = grid[grid >= start[0]]
    if grid.size < 2:
        raise MeasureError("the record ends where the input reaches its level")
    mid = 0.5 * (grid[1:] + grid[:-1])
    on = {s: np.interp(mid, t, d) > 0.0 for s, d in drive.items()}
    both = np.zeros(mid.shape, dtype=bool)
    for series, parallel in _switches(keepers)[1].values():
        both |= np.logical_or.reduce([on[s] for s in series]) & np.logical_or.reduce([on[s] for s in parallel])
    return float(np.sum(np.diff(grid)[both]))


def phase_gap(t, w, prefix, vin, vout, vin_from=0.4, keepers=False):
    """Once vin first reaches vin_from: minus the total overlap (s) of a series-phase and a
    parallel-phase switch of one branch (phase_overlap) if there is any, else the shortest
    time from one of them turning off to the other turning on, over both edges and both
    branches.  Drives at half swing follow vin and vout as in phase_overlap.  A figure that
    is at least -1 ns holds the overlap to 1 ns, and that still tells exclusive runs apart."""
    total = phase_overlap(t, w, prefix, vin, vout, vin_from, keepers)
    if total > 0.0:
        return -total
    t = _time(t)
    vin = _wave(t, vin, "vin")
    drive = gate_drive(t, w, prefix, vin, vout, keepers)
    first = int(np.searchsorted(t, edges(t, vin, vin_from, rising=True)[0] if vin[0] < vin_from else t[0]))
    tk = t[first:]
    if tk.size < 2:
        raise MeasureError("the record ends where the input reaches its level")
    on = {s: switch_on(tk, d[first:], 0.0, True) for s, d in drive.items()}
    return min(nonoverlap(tk, on[a], on[b])
               for series, parallel in _switches(keepers)[1].values() for a in series for b in parallel)


def input_at_half_swing(t, x, vin, t0, t1, rising=True):
    """The input (V) at the first time in [t0, t1] at which x crosses half of the input,
    in the given direction: where a node that swings 0..VIN turns as the input moves
    (a lockout's threshold from its output).  Both are taken as linear between samples.
    Raises if x makes no such crossing in the window."""
    t = _time(t)
    x, vin = _wave(t, x, "node"), _wave(t, vin, "vin")
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] s is empty or outside the record "
                           f"[{t[0]:.4e}, {t[-1]:.4e}] s")
    when = edges(t, x - vin / 2, 0.0, rising=rising)
    when = when[(when >= t0) & (when <= t1)]
    if when.size == 0:
        raise MeasureError(f"the node never {'rises' if rising else 'falls'} through half of the "
                           f"input between {t0:.4e} and {t1:.4e} s")
    return float(np.interp(when[0], t, vin))


def _integral(t, y, t0, t1):
    return mean_between(t, y, t0, t1) * (t1 - t0)


def phase_charge_ratio(t, iin, p1_rises, p2_rises):
    """Input charge drawn in phase 1 over that drawn in phase 2, over whole
    periods.  Phase 1 runs from a rise of its gate to the next rise of phase
    2's, phase 2 from there to the next rise of phase 1's, so the dead times
    split evenly.  iin is the current taken from the input, positive."""
    t = _time(t)
    iin = _wave(t, iin, "iin")
    e1 = _periods(p1_rises, t)
    e2 = np.asarray(p2_rises, dtype=float)
    q1 = q2 = 0.0
    for a, b in zip(e1[:-1], e1[1:]):
        mid = e2[(e2 > a) & (e2 < b)]
        if mid.size != 1:
            raise MeasureError(f"phase 2 rises {mid.size} times in the phase-1 period "
                               f"from {a:.4e} s: the phases do not alternate")
        q1 += _integral(t, iin, a, mid[0])
        q2 += _integral(t, iin, mid[0], b)
    if not (q1 > 0.0 and q2 > 0.0):
        raise MeasureError(f"input charge per phase is not positive ({q1:.3e}, {q2:.3e} C): "
                           "was the source current negated?")
    return q1 / q2


def _high_times(t, on, periods):
    """Time (s) a switch is on within each period."""
    return np.array([float(np.sum(np.clip(on[:, 1], a, b) - np.clip(on[:, 0], a, b)))
                     for a, b in zip(periods[:-1], periods[1:])])


def clock_figures(t, w, prefix, vin, vout, periods):
    """Figures of the two phases at the switch gates over the given whole
    periods (rises of g1 at half swing): frequency (Hz), dead time (s, see
    dead_time), duty of phase 1 (mean share of the period that g1 is past half
    swing) and phase balance, the worst difference of the two phases' high
    times in one period as a share of that period."""
    t = _time(t)
    e = _periods(periods, t)
    keep = (t >= e[0]) & (t <= e[-1])
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples inside the given periods")
    tk = t[keep]
    wk = {name: np.asarray(v)[keep] for name, v in w.items() if name.startswith("v(")}
    h1 = _high_times(tk, switch_on(tk, _gate(wk, prefix, "g1"), vin / 2), e)
    h2 = _high_times(tk, switch_on(tk, _gate(wk, prefix, "g2"), vin / 2), e)
    if not (np.all(h1 > 0) and np.all(h2 > 0)):
        raise MeasureError("a phase stays low for a whole period")
    period = np.diff(e)
    return {
        "freq": frequency(e),
        "dead_time": dead_time(tk, wk, prefix, vin, vout),
        "duty": float(np.mean(h1 / period)),
        "balance": float(np.max(np.abs(h1 - h2) / period)),
    }
