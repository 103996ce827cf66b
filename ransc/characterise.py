"""The datasheet's characterisation records, each a CSV in doc/ naming its run."""

import concurrent.futures
import pathlib
import sys

import numpy as np

from ransc import measure
from ransc.bench import ROOT, BenchError, command, compose, fail_on_failed_rows, load_figures, outcome, outside_files, \
    revision, run_ngspice, trim_code
from ransc.trim import clock_figures

# the locked corners: (process, vdd, temp, MIM corner, resistor corner)
CORNERS = {"tt": ("tt", 1.2, 27, "typ", "typ"), "slow": ("ss", 1.08, 0, "bcs", "wcs"),
           "fast": ("ff", 1.32, 70, "wcs", "bcs")}
LOADS_UA = (1, 2, 5, 10, 15)
CLOADS_PF = (0, 100)          # at tt and 5 uA, beside the benches' 10 pF
IBIAS_NA = (40, 50, 60)
CLOCK_CELLS = ("ransc_bias", "ransc_ring", "ransc_uvlo", "ransc_nov", "ransc_drv", "ransc_duty")
WORKERS = 3                   # ngspice runs side by side, one thread each


def run(folder, name, deck, corner, core=None, cells=None, replace=(), top=True, wave=True):
    """One deck at a locked corner at its process's trim code, the text edited by
    `replace` (pairs of old, new, each of which must be there once). Returns the waveform of
    a transient (`wave`)."""
    process, vdd, temp, cap, res = CORNERS[corner]
    folder = pathlib.Path(folder)
    kwargs = {"cells": cells} if cells else {}
    header, netlist = outside_files(folder, process, vdd, temp, cap, res, core=core, **kwargs)
    code = trim_code(process)
    text = compose(f"{name}, corner {corner}, trim code {code}", [header, netlist] + ([ROOT / "cells" / "ransc.spice"]
                                                                                     if top else []),
                   ROOT / "benches" / f"{deck}.sp", code, wave=f"{name}.txt")
    for old, new in replace:
        if text.count(old) != 1:
            raise BenchError(f"benches/{deck}.sp does not hold {old!r} once")
        text = text.replace(old, new)
    run_ngspice(folder, name, text)
    return measure.read_wrdata(folder / f"{name}.txt") if wave else None


def load_point(folder, corner, core, iload_ua, cload_pf=10):
    # 70 us, not the load bench's 50: a larger load capacitor settles later
    replace = [(".param tramp=5u tstop=50u iload=5u", f".param tramp=5u tstop=70u iload={iload_ua}u")]
    if cload_pf != 10:
        replace.append(("CLOAD vout 0 10p", f"CLOAD vout 0 {max(cload_pf, 0.001)}p"))
    w = run(folder, "load", "load", corner, core=core, replace=replace)
    f = load_figures(w)
    t90 = measure.t90(w["time"], w["v(vout)"], 0.0, f["vout_v"])
    return [corner, f"{f['iload_ua']:.3f}", cload_pf, f"{f['vout_v']:.4f}", f"{f['vout_ratio']:.4f}",
            f"{f['efficiency_pct']:.2f}", f"{f['ripple_mv']:.2f}", f"{f['freq_mhz']:.4f}", f"{1e6 * t90:.2f}"]


def loadline(core):
    folder = ROOT / "build" / "loadline"
    points = [(c, i, 10) for c in CORNERS for i in LOADS_UA] + [("tt", 5, c) for c in CLOADS_PF]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(load_point, folder / f"{c}_{i}ua_{cl}pf", c, core, i, cl) for c, i, cl in points]
        rows = [point_row(job, c, i, cl) for job, (c, i, cl) in zip(jobs, points)]
    return ["corner,iload_ua,cload_pf,vout_v,vout_ratio,efficiency_pct,ripple_mv,freq_mhz,t90_us,status", *rows]


def record_row(job, key, blanks):
    """A point's row marked ran; a run that failed is kept as a row that says why: its key
    fields, `blanks` empty figures and the reason."""
    point, failure = outcome(job)
    if failure:
        return ",".join([*key, *([""] * blanks), failure])
    return ",".join(str(x) for x in point) + ",ran"


def point_row(job, corner, iload_ua, cload_pf):
    """A load point's row; a failed one shows the load set, not measured."""
    return record_row(job, [corner, f"{iload_ua} set", str(cload_pf)], 6)


def period_means(t, vout, rises, t0, t1):
    """(end time, mean VOUT) of each whole period that lies inside [t0, t1]."""
    inside = rises[(rises >= t0) & (rises <= t1)]
    return [(b, measure.mean_between(t, vout, a, b)) for a, b in zip(inside[:-1], inside[1:])]


def settling(means, final, tol):
    """Time of the end of the first period from which every period mean stays within tol of final."""
    bad = [k for k, (_, m) in enumerate(means) if abs(m - final) > tol]
    if bad and bad[-1] == len(means) - 1:
        raise BenchError("the output has not settled before the next step")
    return means[bad[-1] + 1][0] if bad else means[0][0]


def step_figures(folder, corner, core, tstep, tback, tol):
    w = run(folder, "loadstep", "loadstep", corner, core=core)
    t, vout = w["time"], w["v(vout)"]
    vin = float(np.median(w["v(vin)"][t > t[-1] / 2]))
    rises = measure.edges(t, w["v(xdut.g1)"], vin / 2, rising=True)
    low = period_means(t, vout, rises, tstep - 10e-6, tstep)
    high = period_means(t, vout, rises, tstep, tback)
    back = period_means(t, vout, rises, tback, t[-1])
    v_low, v_high, v_back = low[-1][1], np.mean([m for _, m in high[-5:]]), np.mean([m for _, m in back[-5:]])
    up, down = (t >= tstep) & (t <= tback), t >= tback
    return [f"{corner},vout at 1 uA before the step,{v_low:.4f},V",
            f"{corner},vout at 10 uA settled,{v_high:.4f},V",
            f"{corner},lowest vout after the step up,{vout[up].min():.4f},V",
            f"{corner},settling after the step up (period means within {tol * 1e3:g} mV),"
            f"{1e6 * (settling(high, v_high, tol) - tstep):.2f},us",
            f"{corner},highest vout after the step down,{vout[down].max():.4f},V",
            f"{corner},settling after the step down,{1e6 * (settling(back, v_back, tol) - tback):.2f},us",
            f"{corner},vout at 1 uA after the step down,{v_back:.4f},V",
            f"{corner},load current high,{1e6 * np.median(w['i(vsink)'][up]):.3f},uA"]


def loadstep(core, tstep=50e-6, tback=90e-6, tol=1e-3):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(step_figures, ROOT / "build" / "loadstep" / c, c, core, tstep, tback, tol)
                for c in CORNERS]
        return ["corner,quantity,value,unit", *(row for job in jobs for row in job.result())]


def ibias_point(folder, corner, ibias_na):
    w = run(folder, "clock", "clock", corner, cells=CLOCK_CELLS, top=False, replace=[
        ("BIB vin ibias i=50n*", f"BIB vin ibias i={ibias_na}n*"),
        (".save v(vin)", ".save v(ibias) v(vin)"),
        ("wrdata clock.txt v(vin)", "wrdata clock.txt v(ibias) v(vin)")])
    f = clock_figures(w)
    t0, t1 = f["window"]
    return [corner, ibias_na, f"{f['freq'] / 1e6:.4f}", f"{f['dead_time'] * 1e9:.1f}",
            f"{measure.mean_between(w['time'], w['v(ibias)'], t0, t1):.4f}"]


def ibias_range():
    folder = ROOT / "build" / "ibias_range"
    points = [(c, i) for c in CORNERS for i in IBIAS_NA]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(ibias_point, folder / f"{c}_{i}na", c, i) for c, i in points]
        rows = [ibias_row(job, c, i) for job, (c, i) in zip(jobs, points)]
    return ["corner,ibias_na,freq_mhz,nonoverlap_ns,ibias_pin_v,status", *rows]


def ibias_row(job, corner, ibias_na):
    """An IBIAS point's row."""
    return record_row(job, [corner, str(ibias_na)], 3)


def trim_pin_point(folder, corner):
    """Pin voltages at which TRIM2 has made 10, 50 and 90% of its step in the starving current."""
    path = pathlib.Path(folder) / "trim_pin.txt"
    run(folder, "trim_pin", "trim_pin", corner, cells=("ransc_bias",), top=False, wave=False)
    try:
        names = path.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if names[1:] != ["v(trim2)", "i(vpr)"] or table.shape[1] != 3 or table.shape[0] < 10:
        raise BenchError(f"{path}: not the sweep of v(trim2) and i(vpr)")
    v, i = table[:, 1], table[:, 2]
    share = (i - i[0]) / (i[-1] - i[0])
    if not i[-1] > i[0] or np.any(np.diff(share) < -1e-3):
        raise BenchError(f"the starving current does not rise with TRIM2 at {corner}")
    return [corner, *(f"{float(np.interp(s, share, v)):.3f}" for s in (0.1, 0.5, 0.9)),
            f"{i[0] * 1e9:.3f}", f"{i[-1] * 1e9:.3f}"]


def trim_pins():
    folder = ROOT / "build" / "trim_pins"
    rows = [trim_pin_point(folder / c, c) for c in CORNERS]
    return ["corner,v_at_10pct,v_at_50pct,v_at_90pct,unit_current_code0_na,unit_current_code4_na",
            *(",".join(str(x) for x in row) for row in rows)]


RECORDS = {"loadline": ("output against load at every corner, and at tt against the load capacitance; the "
                        "extracted core, at each process's trim code", loadline, True),
           "loadstep": ("the sink stepped from 1 to 10 uA at 50 us and back at 90 us, 10 ns edges; the extracted "
                        "core, at each process's trim code", loadstep, True),
           "ibias-range": ("the clock path (benches/clock.sp) at each corner's trim code against the IBIAS current",
                           ibias_range, False),
           "trim-pins": ("the bias cell alone (benches/trim_pin.sp): the starving current of one ring unit "
                         "as TRIM2 sweeps from VSS to VIN, the other pins at VSS", trim_pins, False)}


def main(argv):
    if len(argv) < 3 or argv[1] not in RECORDS or len(argv) != (4 if RECORDS[argv[1]][2] else 3):
        raise BenchError("usage: python3 -m ransc.characterise {loadline|loadstep} CORE.spice OUT.csv | "
                         "{ibias-range|trim-pins} OUT.csv")
    what, make, needs_core = RECORDS[argv[1]]
    made_on = revision()
    core = None
    if needs_core:
        core = pathlib.Path(argv[2]).resolve()
        if not core.is_file():
            raise BenchError(f"no power-core netlist {core}")
    rows = make(core) if needs_core else make()
    out = pathlib.Path(argv[-1])
    out.write_text("\n".join([f"# generated by `python3 -m ransc.characterise {argv[1]}` (make {argv[1]}) on commit "
                              f"{made_on}; do not edit, run it again.",
                              f"# {what}; corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, MIM bcs, resistors wcs), "
                              "fast (ff, 1.32 V, 70 C, MIM wcs, resistors bcs).",
                              *rows]) + "\n")
    print(out.read_text(), end="")
    fail_on_failed_rows(rows, out)


if __name__ == "__main__":
    command(main, sys.argv)
